# ----------------------------------------------------------------------------
# test_cells.py : placed copies and the mirrored bitcell tile
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from yertime.cells import bitcell, bitcell_tile
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError

ROOT = Path(__file__).resolve().parents[1]


def extent(cell):
    boxes = [box for _, box in cell.paints]
    return Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
               max(box.right for box in boxes), max(box.top for box in boxes))


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


def small_cell():
    cell = Cell("small")
    cell.paint("first_metal", Box(10, 10, 30, 30))
    cell.outline = Box(0, 0, 100, 80)
    return cell


@pytest.mark.parametrize("flip_x, flip_y, expected", [
    (False, False, Box(1010, 2010, 1030, 2030)),
    (True,  False, Box(1070, 2010, 1090, 2030)),
    (False, True,  Box(1010, 2050, 1030, 2070)),
    (True,  True,  Box(1070, 2050, 1090, 2070)),
])
def test_place_flips_within_outline(flip_x, flip_y, expected):
    top = Cell("top")
    top.place(small_cell(), 1000, 2000, flip_x=flip_x, flip_y=flip_y)
    assert top.paints == [("first_metal", expected)]


def test_place_flips_in_y():
    cell = Cell("low")
    cell.paint("first_metal", Box(10, 0, 30, 10))
    cell.outline = Box(0, 0, 100, 80)
    top = Cell("top")
    top.place(cell, 0, 80, flip_y=True)
    assert top.paints == [("first_metal", Box(10, 150, 30, 160))]


def test_place_needs_outline():
    cell = small_cell()
    cell.outline = None
    with pytest.raises(LayoutError, match="no outline"):
        Cell("top").place(cell, 0, 0)


def test_tile_extent(table):
    # three pitches in each direction, with the lone cell's overhang outside
    core = bitcell.layout(sky130, table)
    tile = bitcell_tile.layout(sky130, table)
    lone, whole = extent(core), extent(tile)
    W, H = core.outline.width, core.outline.height
    assert (whole.left, whole.bottom) == (lone.left, lone.bottom)
    assert whole.right - 2 * W == lone.right
    assert whole.top - 2 * H == lone.top
    assert tile.outline == Box(0, 0, 3 * W, 3 * H)


def test_tile_ports(table):
    tile = bitcell_tile.layout(sky130, table)
    assert sorted(tile.port_names()) == sorted(
        ["BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "WL0", "WL1", "WL2", "VDD", "VSS"])
    uses = {port.name: port.use for port in tile.ports}
    assert uses["VDD"] == "power" and uses["VSS"] == "ground" and uses["WL1"] == "signal"


def test_tile_mirrors_odd_column(table):
    # columns 0 and 1 face each other with BLB about their shared edge
    core = bitcell.layout(sky130, table)
    tile = bitcell_tile.layout(sky130, table)
    W = core.outline.width
    for name in ("BL", "BLB"):
        lone = next(port.box for port in core.ports if port.name == name)
        column_0 = next(port.box for port in tile.ports if port.name == f"{name}0")
        column_1 = next(port.box for port in tile.ports if port.name == f"{name}1")
        assert (column_0.left, column_0.right) == (lone.left, lone.right)
        assert (column_1.left, column_1.right) == (2 * W - lone.right, 2 * W - lone.left)
    blb_0 = next(port.box for port in tile.ports if port.name == "BLB0")
    blb_1 = next(port.box for port in tile.ports if port.name == "BLB1")
    assert W - blb_0.right == blb_1.left - W


def window(cell, box):
    # shapes of cell inside box, moved to the box's corner
    return sorted(((layer, Box(shape.left - box.left, shape.bottom - box.bottom,
                              shape.right - box.left, shape.top - box.bottom))
                   for layer, shape in cell.paints
                   if shape.left >= box.left and shape.right <= box.right
                   and shape.bottom >= box.bottom and shape.top <= box.top),
                  key=lambda item: (item[0], item[1].left, item[1].bottom, item[1].right, item[1].top))


@pytest.mark.parametrize("row, column, flip_x, flip_y", [
    (0, 0, False, False), (0, 1, True, False), (1, 0, False, True), (1, 1, True, True),
])
def test_tile_mirrors_each_copy(table, row, column, flip_x, flip_y):
    # shapes wholly inside one pitch, against the lone cell flipped alike
    core = bitcell.layout(sky130, table)
    tile = bitcell_tile.layout(sky130, table)
    W, H = core.outline.width, core.outline.height
    lone = Cell("lone")
    lone.place(core, 0, 0, flip_x=flip_x, flip_y=flip_y)
    expected = window(lone, Box(0, 0, W, H))
    assert expected
    assert window(tile, Box(column * W, row * H, (column + 1) * W, (row + 1) * H)) == expected


def test_tile_rows_differ_in_y(table):
    # the cell is symmetric under a half turn, so an unflipped row would match flip_x alone
    core = bitcell.layout(sky130, table)
    W, H = core.outline.width, core.outline.height
    plain, flipped = Cell("plain"), Cell("flipped")
    plain.place(core, 0, 0)
    flipped.place(core, 0, 0, flip_y=True)
    assert window(plain, Box(0, 0, W, H)) != window(flipped, Box(0, 0, W, H))


def test_tile_schematic_generated():
    generator = ROOT / "xschem" / "cells" / "bitcell_tile.py"
    done = subprocess.run([sys.executable, "-c",
                           f"import runpy; module = runpy.run_path({str(generator)!r}); print(module['schematic'](), end='')"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "xschem" / "cells" / "bitcell_tile.sch").read_text()
