# ----------------------------------------------------------------------------
# test_array.py : dummy cells and the tiled array
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from yertime import layout
from yertime.cells import bitcell, dummy_column_cell, dummy_row_cell
from yertime.kits import sizes, sky130
from yertime.layout import LayoutError
from yertime.primitives import tiled_array
from yertime.primitives.tiled_array import sites, tiled

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def parts(table):
    return (bitcell.layout(sky130, table), dummy_row_cell.layout(sky130, table),
            dummy_column_cell.layout(sky130, table))


@pytest.fixture(scope="module")
def array(table):
    return tiled_array.layout(sky130, table)


def extracted_devices(cell, folder):
    layout.build(cell, sky130, folder)
    script = folder / "extract.tcl"
    script.write_text(f"load {cell.name}\nextract all\next2spice lvs\next2spice -o {folder / cell.name}.spice\n"
                      "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                   cwd=folder / "mag", stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    text = (folder / f"{cell.name}.spice").read_text()
    return text, [line.split() for line in text.splitlines() if line.startswith(("X", "x"))]


def access_devices(devices):
    # nfets with one storage node on a terminal and none on the gate
    found = []
    for words in devices:
        drain, gate, source = words[1:4]
        if "nfet" in words[5] and gate not in ("Q", "QB") and {drain, source} & {"Q", "QB"}:
            outer = source if drain in ("Q", "QB") else drain
            found.append((gate, outer))
    return found


# ----------------------------------------------------------------------------
# Dummy cells
# ----------------------------------------------------------------------------

def test_dummy_row_wordline_on_ground(tmp_path, table):
    text, devices = extracted_devices(dummy_row_cell.layout(sky130, table), tmp_path)
    assert sorted(access_devices(devices)) == [("VSS", "BL"), ("VSS", "BLB")], text
    assert len(devices) == 6, text


def test_dummy_column_bitlines_on_supply(tmp_path, table):
    text, devices = extracted_devices(dummy_column_cell.layout(sky130, table), tmp_path)
    assert sorted(access_devices(devices)) == [("WL", "VDD"), ("WL", "VDD")], text
    assert len(devices) == 6, text


@pytest.mark.parametrize("index, added", [(1, ["second_metal"]), (2, ["first_metal", "first_metal"])])
def test_dummies_are_the_bitcell_and_ties(parts, index, added):
    core, dummy = parts[0], parts[index]
    assert dummy.outline == core.outline
    assert dummy.paints[:len(core.paints)] == core.paints
    assert [layer for layer, _ in dummy.paints[len(core.paints):]] == added
    assert dummy.labels == core.labels


def test_dummy_ports(parts):
    _, row, column = parts
    assert tuple(row.port_names()) == dummy_row_cell.PORTS == ("BL", "BLB", "VDD", "VSS")
    assert tuple(column.port_names()) == dummy_column_cell.PORTS == ("WL", "VDD", "VSS")


# ----------------------------------------------------------------------------
# Sign-off array
# ----------------------------------------------------------------------------

def placed(cell):
    return {instance.name: instance for instance in cell.instances}


def test_array_core_grid(array, parts):
    W, H = parts[0].outline.width, parts[0].outline.height
    found = placed(array)
    for row in range(4):
        for column in range(4):
            instance = found[f"core_r{row}_c{column}"]
            assert instance.cell.name == "bitcell"
            assert (instance.x, instance.y) == ((column + 1) * W, (row + 1) * H)
            assert (instance.flip_x, instance.flip_y) == (column % 2 == 1, row % 2 == 1)


def test_array_dummies_on_every_edge(array, parts):
    W, H = parts[0].outline.width, parts[0].outline.height
    found = placed(array)
    expected = {}
    for column in range(4):
        expected[f"dummy_bottom_c{column}"] = ("dummy_row_cell", (column + 1) * W, 0)
        expected[f"dummy_top_c{column}"] = ("dummy_row_cell", (column + 1) * W, 5 * H)
    for row in range(4):
        expected[f"dummy_left_r{row}"] = ("dummy_column_cell", 0, (row + 1) * H)
        expected[f"dummy_right_r{row}"] = ("dummy_column_cell", 5 * W, (row + 1) * H)
    for name, x, y in (("bottom_left", 0, 0), ("bottom_right", 5 * W, 0),
                       ("top_left", 0, 5 * H), ("top_right", 5 * W, 5 * H)):
        expected[f"dummy_{name}"] = ("dummy_column_cell", x, y)
    dummies = {name: (instance.cell.name, instance.x, instance.y)
               for name, instance in found.items() if not name.startswith("core_")}
    assert dummies == expected
    assert len(found) == 36
    assert array.outline.width == 6 * W and array.outline.height == 6 * H


def test_array_neighbours_alternate_flips(array, parts):
    # a neighbour mirrored about the shared edge, dummies included
    W, H = parts[0].outline.width, parts[0].outline.height
    at = {(instance.x, instance.y): instance for instance in array.instances}
    for (x, y), instance in at.items():
        if (x + W, y) in at:
            assert at[x + W, y].flip_x != instance.flip_x
            assert at[x + W, y].flip_y == instance.flip_y
        if (x, y + H) in at:
            assert at[x, y + H].flip_y != instance.flip_y
            assert at[x, y + H].flip_x == instance.flip_x


def test_array_ports(array):
    assert tuple(array.port_names()) == tiled_array.PORTS == (
        "BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "BL3", "BLB3", "WL0", "WL1", "WL2", "WL3", "VDD", "VSS")
    uses = {port.name: port.use for port in array.ports}
    assert uses["VDD"] == "power" and uses["VSS"] == "ground" and uses["WL0"] == "signal"


def test_corner_wordline_is_tied():
    corner = next(site for site in sites(4, 4, tiled_array.EDGES) if site.name == "dummy_top_right")
    assert corner.role == "dummy_column"
    assert tiled_array.net("WL", corner, 4, 4) == "VSS"
    side = next(site for site in sites(4, 4, tiled_array.EDGES) if site.name == "dummy_right_r2")
    assert tiled_array.net("WL", side, 4, 4) == "WL2"


def test_array_gds_holds_the_cells(tmp_path, array):
    gds = layout.build(array, sky130, tmp_path)
    read = db.Layout()
    read.read(str(gds))
    top = read.top_cell()
    assert top.name == "tiled_array"
    held = {instance.property(61): instance.cell.name for instance in top.each_inst()}
    assert held == {instance.name: instance.cell.name for instance in array.instances}
    assert sorted(cell.name for cell in read.each_cell()) == [
        "bitcell", "dummy_column_cell", "dummy_row_cell", "tiled_array"]


def test_array_schematic_generated():
    generator = ROOT / "xschem" / "cells" / "tiled_array.py"
    done = subprocess.run([sys.executable, "-c",
                           f"import runpy; module = runpy.run_path({str(generator)!r}); print(module['schematic'](), end='')"],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "xschem" / "cells" / "tiled_array.sch").read_text()


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edges, rows, columns, dummies", [
    ((), range(0, 3), range(0, 2), []),
    ({"bottom"}, range(-1, 3), range(0, 2), ["dummy_bottom_c0", "dummy_bottom_c1"]),
    ({"top", "right"}, range(0, 4), range(0, 3),
     ["dummy_right_r0", "dummy_right_r1", "dummy_right_r2", "dummy_top_c0", "dummy_top_c1", "dummy_top_right"]),
    ({"left", "bottom"}, range(-1, 3), range(-1, 2),
     ["dummy_bottom_c0", "dummy_bottom_c1", "dummy_bottom_left", "dummy_left_r0", "dummy_left_r1",
      "dummy_left_r2"]),
])
def test_generator_with_some_edges(parts, edges, rows, columns, dummies):
    core, row_dummy, column_dummy = parts
    W, H = core.outline.width, core.outline.height
    cell = tiled("probe_array", core, 3, 2, edges, row_dummy, column_dummy)
    found = placed(cell)
    assert sorted(name for name in found if not name.startswith("core_")) == dummies
    assert len(found) == len(rows) * len(columns)
    corner = found["core_r0_c0"]
    assert (corner.x, corner.y) == (-columns.start * W, -rows.start * H)
    assert cell.outline.width == len(columns) * W and cell.outline.height == len(rows) * H
    for name, instance in found.items():
        kind = "bitcell" if name.startswith("core_") else \
               "dummy_row_cell" if "_c" in name else "dummy_column_cell"
        assert instance.cell.name == kind
    assert tuple(cell.port_names()) == ("BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "WL2", "VDD", "VSS")


@pytest.mark.parametrize("edges", [{"north"}, {"top", "Left"}, ("bottom", "sides")])
def test_bad_edge_name_fails(parts, edges):
    core, row_dummy, column_dummy = parts
    with pytest.raises(LayoutError, match=r"unknown array edge .* edges are top, bottom, left, right"):
        tiled("probe_array", core, 2, 2, edges, row_dummy, column_dummy)


def test_one_edge_as_a_word(parts):
    core, row_dummy, _ = parts
    cell = tiled("probe_array", core, 2, 2, "top", row_dummy)
    assert sorted(name for name in placed(cell) if name.startswith("dummy_")) == ["dummy_top_c0", "dummy_top_c1"]


def test_edge_needs_its_dummy(parts):
    core, row_dummy, _ = parts
    with pytest.raises(LayoutError, match="edges left need a dummy_column cell"):
        tiled("probe_array", core, 2, 2, {"top", "left"}, row_dummy)


def test_dummy_of_another_pitch_fails(parts, table):
    core, row_dummy, _ = parts
    wide = dummy_row_cell.layout(sky130, table)
    wide.outline = layout.Box(0, 0, core.outline.width + 10, core.outline.height)
    with pytest.raises(LayoutError, match="the dummy_row cell dummy_row_cell is"):
        tiled("probe_array", core, 2, 2, {"top"}, wide)


def test_empty_array_fails(parts):
    with pytest.raises(LayoutError, match="at least one row and one column"):
        tiled("probe_array", parts[0], 0, 2)
