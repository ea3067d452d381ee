# ----------------------------------------------------------------------------
# test_wl_driver.py : wordline driver, its column and its abutment
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from test_device import klayout_errors, magic_errors
from yertime import cells, layout
from yertime.cells import bitcell, wl_driver, wl_driver_column
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError, device
from yertime.primitives import tiled_array
from yertime.sizing import effort

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "effort"
RULE  = sky130.RULES

# rows of the abutment, as many as tiled_array's core
ABUTTED_ROWS = 4


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def plan(table):
    return wl_driver.plan(sky130, table)


@pytest.fixture(scope="module")
def core(table):
    return bitcell.layout(sky130, table)


# ----------------------------------------------------------------------------
# Transposed devices
# ----------------------------------------------------------------------------

def test_transposed_plan_swaps_every_box():
    plan = device.plan(sky130, "nfet", 655, 150, "GG", {"G": "bottom"})
    turned = device.transposed(plan)
    assert turned.diffusion == Box(0, 0, plan.diffusion.top, plan.diffusion.right)
    assert all(finger.width > finger.height for finger in turned.fingers)
    assert device.transposed(turned) == plan


def test_wider_pitch_centres_the_fingers():
    least = 150 + 2 * RULE["licon.11"] + RULE["licon.1"]
    plan = device.plan(sky130, "nfet", 655, 150, "GG", pitch=480)
    assert [strap.x for strap in plan.straps] == [125, 605, 1085]
    for strap, finger, following in zip(plan.straps, plan.fingers, plan.straps[1:]):
        assert finger.left - strap.local.right == following.local.left - finger.right
    assert device.plan(sky130, "nfet", 655, 150, "GG", pitch=least) == device.plan(sky130, "nfet", 655, 150, "GG")


@pytest.mark.parametrize("pitch", [420, 435, 480.0])
def test_pitch_under_the_least_or_off_grid_fails(pitch):
    with pytest.raises(LayoutError, match="pitch"):
        device.plan(sky130, "nfet", 655, 150, "GG", pitch=pitch)


# ----------------------------------------------------------------------------
# Driver plan
# ----------------------------------------------------------------------------

def test_driver_is_one_row_tall(plan, core):
    assert plan.outline == Box(0, 0, plan.width, core.outline.height)


def test_fingers_run_along_the_row(plan):
    for part in (plan.row_pmos, plan.row_nmos, plan.enable_nmos, plan.enable_pmos,
                 plan.inverter_pmos, plan.inverter_nmos):
        assert all(finger.width > finger.height for finger in part.fingers)


def test_sources_lie_on_the_row_edges(plan):
    for part in (plan.row_pmos, plan.row_nmos, plan.enable_pmos, plan.inverter_pmos, plan.inverter_nmos):
        assert [wl_driver.centre_y(strap) for strap in part.straps] == [0, plan.height // 2, plan.height]


def test_enable_device_stays_inside_the_row(plan):
    spacing = RULE["diff/tap.3"]
    diffusion = plan.enable_nmos.diffusion
    assert diffusion.bottom >= spacing // 2 and plan.height - diffusion.top >= spacing // 2


def test_wordline_meets_the_array_wordline(plan, core):
    array_wordline = next(port.box for port in core.ports if port.name == "WL")
    assert (plan.wordline.bottom, plan.wordline.top) == (array_wordline.bottom, array_wordline.top)
    assert plan.wordline.right == plan.width


def test_ground_rails_meet_the_array_ground_rails(plan, core):
    grounds = sorted((port.box.bottom, port.box.top) for port in core.ports if port.name == "VSS")
    assert sorted((rail.bottom, rail.top) for rail in plan.ground_rails) == grounds
    assert all(rail.right == plan.width for rail in plan.ground_rails)


def test_rails_run_the_full_height(plan):
    for rail in plan.supply_rails + (plan.enable_rail,):
        assert rail.bottom <= 0 and rail.top >= plan.height


def test_nand_output_and_wordline_tracks_are_apart(plan):
    assert plan.wordline.left - plan.nand_track.right >= RULE["m2.2"]


def test_driver_ports_are_declared_once(table):
    cell = wl_driver.layout(sky130, table)
    assert tuple(cell.port_names()) == wl_driver.PORTS


def test_other_finger_counts_fail(table):
    other = {**table, "wl_driver": {**table["wl_driver"], "fingers": 4}}
    with pytest.raises(LayoutError, match="fingers"):
        wl_driver.plan(sky130, other)


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

def test_column_mirrors_odd_rows(table):
    column = cells.draw(sky130, "wl_driver_column", table)
    assert len(column.instances) == wl_driver_column.ROWS
    for row, instance in enumerate(column.instances):
        assert instance.flip_y == (row % 2 == 1) and not instance.flip_x
        assert instance.y == row * instance.cell.outline.height


def test_column_numbers_rows_and_shares_the_rest(table):
    column = cells.draw(sky130, "wl_driver_column", table)
    assert tuple(column.port_names()) == wl_driver_column.PORTS
    names = [port.name for port in column.ports]
    assert names.count("WL_EN") == wl_driver_column.ROWS
    assert names.count("WL15") == 1 and names.count("ROW0") == 1


def test_column_of_no_row_fails(table):
    with pytest.raises(LayoutError, match="at least one row"):
        wl_driver_column.column("empty", wl_driver.layout(sky130, table), 0)


def test_column_schematic_is_as_generated():
    script = ROOT / "xschem" / "cells" / "wl_driver_column.py"
    spec = importlib.util.spec_from_file_location("column_schematic", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.schematic() == script.with_suffix(".sch").read_text()


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def chain():
    figures = effort.read_fo4(CASES / "fo4_run.txt")
    unit = effort.unit_from(figures, sizes.load("sky130"), effort.read_net(CASES / "fo4_inverter.spice", "A").wire_ff)
    _, row = effort.row_load(effort.read_net(CASES / "tiled_array_wl1.spice", "WL1"), 10)
    return effort.size_chain(row.total_ff(unit.gate_ff_per_um), 2 * unit.input_ff, unit, "nand2", 5, 2)


def test_table_is_the_chain_of_two_unit_inputs(table):
    assert effort.driver_sizes(chain(), 150) == table["wl_driver"]


def test_finger_widths_cover_the_chain():
    values = effort.driver_sizes(chain(), 150)
    nand, inverter = chain().stages
    assert values["fingers"] * values["row_nmos_width"] >= nand.nmos_width
    assert values["enable_nmos_width"] == nand.nmos_width
    assert values["fingers"] * values["inverter_pmos_width"] >= inverter.pmos_width
    assert all(value % 5 == 0 for key, value in values.items() if key.endswith("width"))


def test_table_is_replaced_and_the_rest_kept():
    text = (ROOT / "sizes" / "sky130.toml").read_text()
    values = dict(effort.driver_sizes(chain(), 150), inverter_pmos_width=9995)
    written = effort.with_driver_table(text, values, ["note"])
    assert written.count("[wl_driver]") == 1 and "inverter_pmos_width = 9995" in written
    kept = text.partition("[wl_driver]")[0]
    assert written.startswith(kept)


def test_table_is_added_where_missing():
    text = "[bitcell]\naccess_width = 420\n"
    written = effort.with_driver_table(text, effort.driver_sizes(chain(), 150), ["note"])
    assert written.startswith(text) and "\n[wl_driver]\n# note\n" in written


def test_chain_of_three_stages_is_no_driver_table():
    figures = effort.read_fo4(CASES / "fo4_run.txt")
    unit = effort.unit_from(figures, sizes.load("sky130"), 0.479)
    with pytest.raises(effort.EffortError, match="NAND2 and an inverter"):
        effort.driver_sizes(effort.size_chain(300.0, 2.0, unit, "nand2", 5, 3), 150)


# ----------------------------------------------------------------------------
# Abutment against the array
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def abutment(table, tmp_path_factory):
    # drivers on the core rows of tiled_array, right edge on the array's left edge
    array = cells.draw(sky130, "tiled_array", table)
    driver = wl_driver.layout(sky130, table)
    column = wl_driver_column.column("wl_driver_column_abutted", driver, ABUTTED_ROWS)
    cell = Cell("wl_driver_abutment", grid=sky130.GRID)
    cell.instance(column, -column.outline.width, driver.outline.height, name="drivers")
    cell.instance(array, 0, 0, name="array")
    cell.outline = Box(-column.outline.width, 0, array.outline.right, array.outline.top)
    root = tmp_path_factory.mktemp("abutment")
    gds = layout.build(cell, sky130, root)
    return cell.name, root, gds


def test_abutment_passes_magic_rules(abutment):
    name, root, _ = abutment
    assert magic_errors(root / "mag", name) == []


def test_abutment_passes_the_klayout_deck(abutment):
    name, root, gds = abutment
    assert klayout_errors(gds, name, root) == []


def test_each_driver_drives_its_array_row(abutment):
    name, root, _ = abutment
    script = root / "extract.tcl"
    out = root / f"{name}.spice"
    script.write_text(f"load {name}\nextract all\next2spice hierarchy off\next2spice cthresh infinite\n"
                      f"ext2spice -o {out}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                   cwd=root / "mag", stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    devices = [line.split() for line in out.read_text().splitlines() if re.match(r"X\d", line)]
    width = sizes.load("sky130")["wl_driver"]["inverter_pmos_width"] / 1000
    outputs = {terminal for words in devices if f"w={width:g}" in words for terminal in (words[1], words[3])
               if "VDD" not in terminal}
    assert outputs == {f"array/WL{row}" for row in range(ABUTTED_ROWS)}
    bitcell_gates = effort.ACCESS_GATES
    for row in range(ABUTTED_ROWS):
        gates = [words for words in devices if words[2] == f"array/WL{row}"]
        assert len(gates) == bitcell_gates * (tiled_array.COLUMNS + 2)
