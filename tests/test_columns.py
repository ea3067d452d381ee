# ----------------------------------------------------------------------------
# test_columns.py : column cells, their stack and hand calculations
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from yertime import cells, kits, layout
from yertime.cells import bitcell, column_mux, precharge, write_driver
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError
from yertime.sizing import column
from yertime.sizing.column import ColumnError

ROOT      = Path(__file__).resolve().parents[1]
CASE      = Path(__file__).parent / "cases" / "columns" / "tt"
EXTRACTED = Path(__file__).parent / "cases" / "columns" / "extracted"
BENCHES   = ROOT / "xschem" / "benches"
CONFIG    = "signoff/sram_sky130.toml"
OUT       = "build/signoff/columns_bench"
NUMBER    = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
COLUMN    = ("precharge", "column_mux", "write_driver")


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def core(table):
    return bitcell.plan(sky130, table)


def port_boxes(cell, name):
    return [port.box for port in cell.ports if port.name == name]


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", COLUMN)
def test_cells_lie_on_the_column_pitch(name, table, core):
    cell = cells.draw(sky130, name, table)
    assert cell.outline.left == 0 and cell.outline.width == core.width


@pytest.mark.parametrize("name, ports, top, bottom", [
    ("precharge", ("BL", "BLB"), True, True),
    ("column_mux", ("BL", "BLB"), True, False),
    ("write_driver", ("SBL", "SBLB"), True, True),
])
def test_lines_at_the_bitcell_bitlines(name, ports, top, bottom, table, core):
    cell = cells.draw(sky130, name, table)
    lines = [box for port in ports for box in port_boxes(cell, port)]
    assert [(box.left + box.right) // 2 for box in lines] == [core.access_centre, core.width - core.access_centre]
    assert all(box.width == 2 * core.metal_half for box in lines)
    assert all((box.top == cell.outline.top) is top and (box.bottom == 0) is bottom for box in lines)


def test_mux_sense_lines_leave_at_the_bottom_on_the_bitline_positions(table, core):
    cell = column_mux.layout(sky130, table)
    stubs = [box for layer, box in cell.paints if layer == "first_metal" and box.bottom == 0]
    assert sorted((box.left + box.right) // 2 for box in stubs) == [core.access_centre,
                                                                   core.width - core.access_centre]


def test_mux_tracks_join_only_the_pair(table, core):
    cell = column_mux.layout(sky130, table)
    for name in ("SBL", "SBLB"):
        box, = port_boxes(cell, name)
        assert box.right == core.width and box.left > 0
    for name in ("COL", "COL_B"):
        box, = port_boxes(cell, name)
        assert 0 < box.left and box.right < core.width


@pytest.mark.parametrize("name", COLUMN)
def test_shared_lines_cross_the_column(name, table, core):
    cell = cells.draw(sky130, name, table)
    shared = [port for port in cell.ports if port.name in ("PRE_B", "WE", "VDD", "VSS") and port.layer == "second_metal"]
    assert shared and all((port.box.left, port.box.right) == (0, core.width) for port in shared)


def test_gate_bars_keep_no_first_metal(table):
    plans = [precharge.plan(sky130, table).device, *column_mux.plan(sky130, table).nfets,
             *column_mux.plan(sky130, table).pfets, *write_driver.plan(sky130, table).pull_downs]
    assert all(bar.metal is None for placed in plans for bar in placed.gates)


def test_mux_refuses_two_lengths(table):
    changed = {**table, "column_mux": {**table["column_mux"], "pfet_length": 200}}
    with pytest.raises(LayoutError, match="share one length"):
        column_mux.plan(sky130, changed)


def test_precharge_refuses_a_device_over_the_bitline(table):
    changed = {**table, "precharge": {**table["precharge"], "finger_length": 1000}}
    with pytest.raises(LayoutError, match="reaches the bitline"):
        precharge.plan(sky130, changed)


def test_write_driver_refuses_overlapping_pull_downs(table):
    changed = {**table, "write_driver": {**table["write_driver"], "pull_down_length": 500}}
    with pytest.raises(LayoutError, match="overlap"):
        write_driver.plan(sky130, changed)


# ----------------------------------------------------------------------------
# Stack under the array
# ----------------------------------------------------------------------------

MAGIC_DRC = """\
drc off
gds read {gds}
load column_stack
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK $why" }}
}}
puts "DRC DONE"
quit -noprompt
"""


def stack(table, flip):
    # Copy the cells flat, because a subcell named write_driver would load
    # the kit's cell of that name from Magic's search path.
    drawn = {name: cells.draw(sky130, name, table) for name in ("bitcell", "dummy_row_cell") + COLUMN}
    W = drawn["bitcell"].outline.width
    top = Cell("column_stack", grid=sky130.GRID)
    y = 0
    for name in reversed(COLUMN):
        for index in range(3):
            top.place(drawn[name], index * W, y, flip_x=index % 2 == 1)
        y += drawn[name].outline.height
    for name, flip_y in (("dummy_row_cell", flip), ("bitcell", not flip), ("bitcell", flip)):
        for index in range(3):
            top.place(drawn[name], index * W, y, flip_x=index % 2 == 1, flip_y=flip_y)
        y += drawn[name].outline.height
    top.outline = Box(0, 0, 3 * W, y)
    return top


@pytest.mark.skipif(shutil.which("magic") is None or shutil.which("klayout") is None,
                    reason="magic and klayout are needed")
@pytest.mark.parametrize("flip", (False, True))
def test_stack_under_the_array_is_clean(tmp_path, table, flip):
    gds = layout.build(stack(table, flip), sky130, tmp_path)
    script = tmp_path / "drc.tcl"
    script.write_text(MAGIC_DRC.format(gds=gds))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "DRC DONE" in done.stdout, done.stdout[-2000:]
    assert [line for line in done.stdout.splitlines() if line.startswith("MARK")] == []
    deck = sky130.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = tmp_path / "stack.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                    "-rd", "topcell=column_stack", "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1",
                    "-rd", "offgrid=1"], cwd=tmp_path, capture_output=True, timeout=300, check=True)
    assert "<item>" not in report.read_text()


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, wordlines", [("precharge", {"0": 16}), ("write_path", {"0": 15, "wl": 1})])
def test_bench_holds_a_column_of_16_cells(bench, wordlines):
    text = (BENCHES / f"{bench}.sch").read_text()
    cells_found = re.findall(r"^C \{cells/bitcell\.sym\} (\S+) (\S+) 0 0 \{name=(xcell\d+)\}", text, re.M)
    assert [name for _, _, name in cells_found] == [f"xcell{row}" for row in range(16)]
    found = {}
    for x, y, _ in cells_found:
        match = re.search(rf"^C \{{(?:lab_pin|gnd)\.sym\}} {int(x) - 80} {int(y) + 20} .*lab=(\w+)\}}", text, re.M)
        found[match[1]] = found.get(match[1], 0) + 1
    assert found == wordlines


@pytest.mark.parametrize("bench", ("precharge", "write_path"))
def test_bench_sets_and_checks_every_storage_node(bench):
    text = (BENCHES / f"{bench}.sch").read_text()
    for row in range(16):
        assert f"v(xcell{row}.q)=\\{{vdd\\}} v(xcell{row}.qb)=0" in text
        assert f"(v(xcell{row}.q)[0] gt high) * (v(xcell{row}.qb)[0] lt low)" in text
    assert re.search(r"^if \(held gt 0\.5\)", text, re.M)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_case_deck_is_the_deck_of_the_drawn_cells(table):
    assert column.deck_text(kits.load("sky130"), table) == (CASE / column.DECK).read_text()
    assert (CASE / "command").read_text().strip() == column.COMMAND


def test_hand_figures_of_the_case():
    result = column.hand(CASE, EXTRACTED)
    assert result.bitline_capacitance == pytest.approx(14.552e-15, rel=2e-3)
    assert result.sense_capacitance == pytest.approx(4.557e-15, rel=2e-3)
    assert result.storage_capacitance == pytest.approx(3.517e-15, rel=2e-3)
    assert result.restore_ps == pytest.approx(149.4, abs=0.5)
    assert result.write_ps == pytest.approx(200.6, abs=1.0)
    assert 0 < result.bitline_at_flip < column.SUPPLY / 2


def test_bitline_is_16_cells_and_the_periphery():
    models = {}
    parts = [column.net_capacitance(sky130, EXTRACTED / f"{cell}.spice", net, 0.9, 1.8, models)
             for cell, net, _ in column.BITLINE_PARTS]
    assert column.hand(CASE, EXTRACTED).bitline_capacitance == pytest.approx(16 * parts[0] + parts[1] + parts[2])
    # one extracted cell against the study's 0.551 fF per row at VDD/2
    assert parts[0] == pytest.approx(0.551e-15, rel=0.25)


def test_charge_time_of_a_constant_and_a_linear_current():
    voltage = numpy.linspace(0, 1.8, 181)
    assert column.charge_time(voltage, numpy.full(181, 1e-4), 0.9, 1.71, 1e-14) == pytest.approx(1e-14 * 0.81 / 1e-4)
    # I = g (1.8 - V): t = C / g * ln((1.8 - 0.9) / (1.8 - 1.71))
    linear = column.charge_time(voltage, 1e-4 * (1.8 - voltage) + 1e-12, 0.9, 1.71, 1e-14)
    assert linear == pytest.approx(1e-10 * numpy.log(10), rel=2e-3)


@pytest.mark.parametrize("low, high, current, message", [
    (0.9, 1.9, 1e-4, "does not span"),
    (-0.1, 0.9, 1e-4, "does not span"),
    (0.9, 1.71, 0.0, "current stops"),
])
def test_charge_time_refusals(low, high, current, message):
    voltage = numpy.linspace(0, 1.8, 181)
    with pytest.raises(ColumnError, match=message):
        column.charge_time(voltage, numpy.full(181, current), low, high, 1e-14)


def test_charge_time_refuses_a_repeated_voltage():
    with pytest.raises(ColumnError, match="repeats"):
        column.charge_time([0, 1, 1, 2], [1, 1, 1, 1], 0.5, 1.5, 1e-15)


def test_storage_grid_refuses_a_ragged_sweep():
    node, _, _, level = column.read_table(CASE, "flip.txt")
    with pytest.raises(ColumnError, match="no grid"):
        column.storage_grid(node[:-1], node[:-1], node[:-1], level[:-1])


def test_write_that_never_flips_fails():
    node, net, access, level = column.read_table(CASE, "flip.txt")
    grid = column.storage_grid(node, -numpy.abs(net) - 1e-6, access, level)
    voltage, current = column.read_table(CASE, "path.txt")
    with pytest.raises(ColumnError, match="never reaches"):
        column.write_flip(voltage, current, grid, 2e-14, 3e-15, 1.8)


@pytest.mark.parametrize("name", sorted(column.TABLES))
def test_missing_table_fails(tmp_path, name):
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    (copy / name).unlink()
    with pytest.raises(ColumnError, match="cannot read"):
        column.hand(copy, EXTRACTED)


@pytest.mark.parametrize("name", ("path.txt", "flip.txt"))
def test_garbled_table_fails(tmp_path, name):
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    lines = (copy / name).read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e", "x", 1)
    (copy / name).write_text("".join(lines))
    with pytest.raises(ColumnError, match="not a finite number"):
        column.hand(copy, EXTRACTED)


@pytest.mark.parametrize("cell", ("bitcell", "precharge", "column_mux", "write_driver"))
def test_missing_extracted_cell_fails(tmp_path, cell):
    copy = tmp_path / "extracted"
    shutil.copytree(EXTRACTED, copy)
    (copy / f"{cell}.spice").unlink()
    with pytest.raises(ColumnError, match="no extracted netlist"):
        column.hand(CASE, copy)


def test_garbled_extracted_capacitor_fails(tmp_path):
    copy = tmp_path / "extracted"
    shutil.copytree(EXTRACTED, copy)
    path = copy / "bitcell.spice"
    path.write_text(re.sub(r"^(Cw0 \S+ \S+) \S+$", r"\1 1.0q", path.read_text(), count=1, flags=re.M))
    with pytest.raises(ColumnError, match="not read"):
        column.hand(CASE, copy)


@pytest.mark.parametrize("hand, bench, expected", [
    (134, 100, True), (136, 100, False), (66, 100, True), (64, 100, False),
    (200, 100, False), (50, 100, False)])
def test_agreement_catches_a_factor_of_two(hand, bench, expected):
    assert column.agrees(hand, bench) is expected


def test_agreement_refuses_a_negative_figure():
    with pytest.raises(ColumnError, match="positive"):
        column.agrees(-150, 100)


VALUES = "row,where,value,unit\nwrite_time,tt vdd=1.8,{first},ps\nwrite_time,ss_hot vdd=1.62,{second},ps\nother,tt,900,ps\n"


@pytest.mark.parametrize("first, second", [(200, 500), (500, 200)])
def test_worst_point_in_either_order(tmp_path, first, second):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(first=first, second=second))
    value, entry = column.worst_point(path, "write_time")
    assert value == 500 and entry["where"] == ("ss_hot vdd=1.62" if second == 500 else "tt vdd=1.8")
    least, _ = column.worst_point(path, "write_time", highest=False)
    assert least == 200


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nother,tt,1\n", "no value of write_time"),
    ("row,where,value\nwrite_time,tt,fast\n", "not a number"),
])
def test_worst_point_refusals(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ColumnError, match=message):
        column.worst_point(path, "write_time")


def test_worst_point_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ColumnError, match="cannot read"):
        column.worst_point(tmp_path / "values.csv", "write_time")


# ----------------------------------------------------------------------------
# Hand against the benches at tt and 1.8 V, after extraction
# ----------------------------------------------------------------------------

def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.stdout


@pytest.fixture(scope="module")
def benches():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime", "layout", "--kit", "sky130", "bitcell", *COLUMN])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    run(["signoff", "extract", CONFIG, "bitcell", *COLUMN])
    found = {}
    for bench, figure in (("precharge", "restore_ps"), ("write_path", "write_ps")):
        text = run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "vdd=1.8", "-j", "1",
                    "--out", f"{OUT}/{bench}"])
        values = re.findall(rf"^{bench} tt vdd=1\.8:.*\b{figure}\s*=\s*{NUMBER}", text, re.M)
        assert len(values) == 1, f"expected one {figure} of {bench} at tt 1.8 V:\n{text}"
        found[bench] = float(values[0])
    return found


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is needed")
def test_hand_agrees_with_the_benches(benches):
    result = column.hand(extracted=ROOT / "build" / "extracted")
    assert column.agrees(result.restore_ps, benches["precharge"]), \
        f"hand {result.restore_ps:.1f} ps, bench {benches['precharge']:.1f} ps"
    assert column.agrees(result.write_ps, benches["write_path"]), \
        f"hand {result.write_ps:.1f} ps, bench {benches['write_path']:.1f} ps"


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is needed")
def test_bench_prints_nothing_when_a_cell_starts_flipped(benches, tmp_path):
    runs = sorted((ROOT / OUT / "precharge").rglob("run.sp"))
    assert runs, "the precharge bench left no deck"
    deck = runs[0].read_text().replace("v(xcell7.q)={vdd} v(xcell7.qb)=0", "v(xcell7.q)=0 v(xcell7.qb)={vdd}")
    assert "v(xcell7.q)=0 v(xcell7.qb)={vdd}" in deck
    for name in ("cells.spice",):
        if (runs[0].parent / name).exists():
            shutil.copyfile(runs[0].parent / name, tmp_path / name)
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ))
    assert "t_bl" in done.stdout
    assert not re.search(r"^restore_ps\s*=", done.stdout, re.M)
