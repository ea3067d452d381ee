# ----------------------------------------------------------------------------
# test_checks_edges.py : edge dummies of generated arrays
# ----------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from yertime import layout
from yertime.cells import bit_slice, bitcell
from yertime.checks import CheckError, count, edge_dummies, layers
from yertime.checks.edge_dummies import Array
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell
from yertime.primitives import tiled_array

ROOT     = Path(__file__).resolve().parents[1]
BOUNDARY = layers.boundary_layer("sky130")
METAL    = layers.Layer("met1", 68, 20)

# ----------------------------------------------------------------------------
# Pitch boxes, nm
# ----------------------------------------------------------------------------
GRID               = 5
WIDTH              = 5690
HEIGHT             = 960
ROW_DUMMY_HEIGHT   = 600
COLUMN_DUMMY_WIDTH = 1200
OVERHANG           = 150
SIZE               = 4

# The column dummy's outline is off the origin, so that a check placing by
# origin instead of by outline is caught.
OUTLINES = {
    "bitcell":           (0, 0, WIDTH, HEIGHT),
    "dummy_row_cell":    (0, 0, WIDTH, ROW_DUMMY_HEIGHT),
    "dummy_column_cell": (-200, -100, COLUMN_DUMMY_WIDTH - 200, HEIGHT - 100),
}

ROW_DUMMY, COLUMN_DUMMY = "dummy_row_cell", "dummy_column_cell"
CORNER_NAMES = tuple(edge_dummies.CORNERS)


def core_placements(columns=SIZE, rows=SIZE):
    # odd columns flipped in x, odd rows in y
    return [("bitcell", column * WIDTH, row * HEIGHT, column % 2 == 1, row % 2 == 1)
            for row in range(rows) for column in range(columns)]


def dummy_placements(columns=SIZE, rows=SIZE):
    """Dummies of a clean array, keyed by (edge, column or row) or by corner name."""
    top, right = rows * HEIGHT, columns * WIDTH
    sites = {}
    for column in range(columns):
        x, flip = column * WIDTH, column % 2 == 1
        sites["bottom", column] = (ROW_DUMMY, x, -ROW_DUMMY_HEIGHT, flip, True)
        sites["top", column]    = (ROW_DUMMY, x, top, flip, False)
    for row in range(rows):
        y, flip = row * HEIGHT, row % 2 == 1
        sites["left", row]  = (COLUMN_DUMMY, -COLUMN_DUMMY_WIDTH, y, True, flip)
        sites["right", row] = (COLUMN_DUMMY, right, y, False, flip)
    sites["lower left"]  = (COLUMN_DUMMY, -COLUMN_DUMMY_WIDTH, -HEIGHT, True, True)
    sites["lower right"] = (COLUMN_DUMMY, right, -HEIGHT, False, True)
    sites["upper left"]  = (COLUMN_DUMMY, -COLUMN_DUMMY_WIDTH, top, True, False)
    sites["upper right"] = (COLUMN_DUMMY, right, top, False, False)
    return sites


def edge_keys(edge):
    return [(edge, number) for number in range(SIZE)]


def side_keys(edge):
    """The sites of one side of the array, with its corners when it is a dummy column."""
    corners = [name for name in CORNER_NAMES if edge in ("left", "right") and name.endswith(edge)]
    return edge_keys(edge) + corners


def transformation(outline, x, y, flip_x, flip_y):
    # flipped within the outline, the outline's lower left corner at (x, y)
    left, bottom, right, top = outline
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True):  db.Trans.M0, (True, True):  db.Trans.R180}[flip_x, flip_y]
    within = db.Trans(code, left + right if flip_x else 0, bottom + top if flip_y else 0)
    return db.Trans(x - left, y - bottom) * within


def leaf(target, name, bare=False):
    left, bottom, right, top = OUTLINES[name]
    cell = target.create_cell(name)
    # drawn past the pitch box on two sides, as the bitcell's shared contacts are
    cell.shapes(target.layer(METAL.layer, METAL.datatype)).insert(
        db.Box(left - OVERHANG, bottom - OVERHANG, right, top))
    if not bare:
        cell.shapes(target.layer(BOUNDARY.layer, BOUNDARY.datatype)).insert(db.Box(left, bottom, right, top))
    return cell


def write_array(folder, placements, name="tiled_array", bare=(), reverse=False, core_shift=None,
                offset=(0, 0)):
    """GDS of the array cell name holding placements, each (cell, x, y, flip x, flip y)."""
    target = db.Layout()
    target.dbu = 0.001
    array  = target.create_cell(name)
    leaves = {cell: leaf(target, cell, cell in bare) for cell in OUTLINES}

    # the core in a block of its own, placed by core_shift
    core, shift = array, db.Trans()
    if core_shift:
        core, shift = target.create_cell("core_block"), core_shift
        array.insert(db.CellInstArray(core.cell_index(), shift))

    for cell, x, y, flip_x, flip_y in (reversed(placements) if reverse else placements):
        placed = db.Trans(*offset) * transformation(OUTLINES[cell], x, y, flip_x, flip_y)
        if cell == "bitcell":
            core.insert(db.CellInstArray(leaves[cell].cell_index(), shift.inverted() * placed))
        else:
            array.insert(db.CellInstArray(leaves[cell].cell_index(), placed))
    path = Path(folder, f"{name}.gds")
    target.write(str(path))
    return path


def clean_array(columns=SIZE, rows=SIZE):
    return core_placements(columns, rows) + list(dummy_placements(columns, rows).values())


def without(*keys):
    sites = dummy_placements()
    for key in keys:
        del sites[key]
    return core_placements() + list(sites.values())


def changed(changes):
    sites = dummy_placements()
    sites.update(changes)
    return core_placements() + list(sites.values())


def check(folder, *names):
    return edge_dummies.run(names, folder, "sky130")


def um(nm):
    return f"{nm / 1000:.3f}"


def site(key, name="tiled_array"):
    if key in CORNER_NAMES:
        x = 0 if key.endswith("left") else SIZE * WIDTH
        y = 0 if key.startswith("lower") else SIZE * HEIGHT
        return f"{name}: {key} corner at ({um(x)}, {um(y)}) um"
    edge, number = key
    if edge in ("bottom", "top"):
        x, y, kind = (2 * number + 1) * WIDTH // 2, 0 if edge == "bottom" else SIZE * HEIGHT, "column"
    else:
        x, y, kind = 0 if edge == "left" else SIZE * WIDTH, (2 * number + 1) * HEIGHT // 2, "row"
    return f"{name}: {edge} edge, {kind} {number} at ({um(x)}, {um(y)}) um"


def missing(key):
    return f"{site(key)} has {edge_dummies.FLAG}"


def misplaced(key, found, wanted):
    return f"{site(key)} holds {found} where a {wanted} belongs"


def summary(flagged, unchecked=0, clean=0, total=1):
    return (f"edge_dummies: {count(flagged, 'dummy site')} flagged, {count(unchecked, 'array')} not checked, "
            f"{clean} of {count(total, 'array')} clean")


# ----------------------------------------------------------------------------
# Tables against the kit
# ----------------------------------------------------------------------------

def test_boundary_layer_matches_the_kit():
    properties = (sky130.pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp").read_text()
    assert f"<name>{BOUNDARY.name}.boundary - {BOUNDARY.layer}/{BOUNDARY.datatype}</name>" in properties

    # the layer that Magic's GDS style fills from the FIXED_BBOX property
    text  = (sky130.magicrc().parent / "sky130A.tech").read_text()
    style = text.split("\nstyle gdsii", 1)[1].split("\nstyle ", 1)[0]
    assert re.search(r"\n\s*templayer\s+CELLBOUND\s*\n\s*boundary\s*\n", style)
    calma = re.search(r"\n\s*layer\s+BOUND\s+CELLBOUND\s*\n\s*calma\s+(\d+)\s+(\d+)", style)
    assert calma and calma.groups() == (str(BOUNDARY.layer), str(BOUNDARY.datatype))


def test_tiled_array_entry():
    # the corners of tiled_array hold column dummies
    assert edge_dummies.ARRAYS["sky130"]["tiled_array"] == Array(
        core="bitcell", row_dummy=ROW_DUMMY, column_dummy=COLUMN_DUMMY, corner_dummy=COLUMN_DUMMY)
    assert edge_dummies.listed_cells("sky130") == ("tiled_array", "bit_slice")
    assert edge_dummies.listed_sides(edge_dummies.ARRAYS["sky130"]["tiled_array"]) == (
        list(edge_dummies.EDGES), list(CORNER_NAMES))


def test_unknown_kit_names_the_known_ones(tmp_path):
    for lookup in (layers.boundary_layer, edge_dummies.listed_cells):
        with pytest.raises(CheckError, match="'nokit': the known kits are sky130"):
            lookup("nokit")
    lines, status = edge_dummies.run(["tiled_array"], tmp_path, "nokit")
    assert status == 1
    assert lines == ["edge_dummies: no boundary layer for kit 'nokit': the known kits are sky130"]


# ----------------------------------------------------------------------------
# Clean arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True], ids=["core_first", "dummies_first"])
def test_clean_array_passes(tmp_path, reverse):
    write_array(tmp_path, clean_array(), reverse=reverse)
    assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)


@pytest.mark.parametrize("columns, rows", [(1, 1), (3, 2), (2, 3)])
def test_clean_arrays_of_other_sizes_pass(tmp_path, columns, rows):
    write_array(tmp_path, clean_array(columns, rows))
    assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)


def test_array_off_the_origin_is_read(tmp_path):
    offset = (-20000, 7000)
    write_array(tmp_path, clean_array(), offset=offset)
    assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)

    write_array(tmp_path, without(("right", 2)), offset=offset)
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    x, y = offset[0] + SIZE * WIDTH, offset[1] + 5 * HEIGHT // 2
    assert lines == [f"tiled_array: right edge, row 2 at ({um(x)}, {um(y)}) um has {edge_dummies.FLAG}", summary(1)]


def test_core_in_a_subcell_is_found(tmp_path):
    shift = db.Trans(db.Trans.M90, 1000, 0)
    write_array(tmp_path, clean_array(), core_shift=shift)
    assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)

    write_array(tmp_path, without(("top", 3)), core_shift=shift)
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(("top", 3)), summary(1)]


# ----------------------------------------------------------------------------
# Missing dummies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True], ids=["core_first", "dummies_first"])
@pytest.mark.parametrize("edge", edge_dummies.EDGES)
def test_dummies_on_three_edges_fail(tmp_path, edge, reverse):
    write_array(tmp_path, without(*edge_keys(edge)), reverse=reverse)
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key) for key in edge_keys(edge)] + [summary(SIZE)]


@pytest.mark.parametrize("edge", ["left", "right"])
def test_dummy_column_removed_with_its_corners_fails(tmp_path, edge):
    keys = side_keys(edge)
    write_array(tmp_path, without(*keys))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key) for key in keys] + [summary(SIZE + 2)]


@pytest.mark.parametrize("key", [("bottom", 1), ("top", 2), ("left", 1), ("right", 2), *CORNER_NAMES],
                         ids=str)
def test_single_missing_dummy_fails(tmp_path, key):
    write_array(tmp_path, without(key))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key), summary(1)]


def test_row_dummy_two_columns_wide_serves_both(tmp_path, monkeypatch):
    monkeypatch.setitem(OUTLINES, ROW_DUMMY, (0, 0, 2 * WIDTH, ROW_DUMMY_HEIGHT))
    sites = dummy_placements()
    for edge in ("bottom", "top"):
        for column in (1, 3):
            del sites[edge, column]
    write_array(tmp_path, core_placements() + list(sites.values()))
    assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)


@pytest.mark.parametrize("order", [("top", 0), ("top", 3)], ids=["first_then_last", "last_then_first"])
def test_two_missing_dummies_are_both_named(tmp_path, order):
    keys = [order, ("top", 3 - order[1])]
    write_array(tmp_path, without(*keys))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(("top", 0)), missing(("top", 3)), summary(2)]


# ----------------------------------------------------------------------------
# Dummies off their places
# ----------------------------------------------------------------------------

OUTWARD = {"bottom": (0, -1), "top": (0, 1), "left": (-1, 0), "right": (1, 0)}
PITCH   = {"bottom": HEIGHT, "top": HEIGHT, "left": WIDTH, "right": WIDTH}


def moved(key, dx, dy):
    cell, x, y, flip_x, flip_y = dummy_placements()[key]
    return (cell, x + dx, y + dy, flip_x, flip_y)


@pytest.mark.parametrize("distance", ["grid_out", "grid_in", "pitch_out"])
@pytest.mark.parametrize("edge", edge_dummies.EDGES)
def test_dummies_off_the_core_edge_fail(tmp_path, edge, distance):
    # one grid step away, one grid step into the core, one core pitch away
    step = {"grid_out": GRID, "grid_in": -GRID, "pitch_out": PITCH[edge]}[distance]
    dx, dy = (step * sign for sign in OUTWARD[edge])
    write_array(tmp_path, changed({key: moved(key, dx, dy) for key in edge_keys(edge)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key) for key in edge_keys(edge)] + [summary(SIZE)]


@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_corner_dummy_one_grid_step_out_fails(tmp_path, corner, along):
    dx = (-GRID if corner.endswith("left") else GRID) if along == "x" else 0
    dy = (-GRID if corner.startswith("lower") else GRID) if along == "y" else 0
    write_array(tmp_path, changed({corner: moved(corner, dx, dy)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(corner), summary(1)]


def test_corner_dummy_one_grid_step_into_a_dummy_row_fails(tmp_path):
    # the corner column dummy now reaches over the site of a row dummy
    write_array(tmp_path, changed({"lower left": moved("lower left", GRID, 0)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [misplaced(("bottom", 0), COLUMN_DUMMY, ROW_DUMMY), missing("lower left"), summary(2)]


@pytest.mark.parametrize("key, dx, dy", [
    (("top", 1),   GRID,  0),
    (("top", 1),  -GRID,  0),
    (("left", 2),  0,     GRID),
    (("left", 2),  0,    -GRID),
], ids=["top_right", "top_left", "left_up", "left_down"])
def test_dummy_one_grid_step_along_the_edge_fails(tmp_path, key, dx, dy):
    write_array(tmp_path, changed({key: moved(key, dx, dy)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key), summary(1)]


# ----------------------------------------------------------------------------
# Dummies of the wrong type
# ----------------------------------------------------------------------------

def row_dummy_at(key):
    cell, x, y, flip_x, flip_y = dummy_placements()[key]
    if key[0] == "left":
        x = -WIDTH
    return (ROW_DUMMY, x, y, flip_x, flip_y)


def column_dummy_at(key):
    cell, x, y, flip_x, flip_y = dummy_placements()[key]
    if key[0] == "bottom":
        y = -HEIGHT
    return (COLUMN_DUMMY, x, y, flip_x, flip_y)


@pytest.mark.parametrize("edge", ["left", "right"])
def test_dummy_row_where_a_dummy_column_belongs_fails(tmp_path, edge):
    write_array(tmp_path, changed({key: row_dummy_at(key) for key in edge_keys(edge)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [misplaced(key, ROW_DUMMY, COLUMN_DUMMY) for key in edge_keys(edge)] + [summary(SIZE)]


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_dummy_column_where_a_dummy_row_belongs_fails(tmp_path, edge):
    write_array(tmp_path, changed({key: column_dummy_at(key) for key in edge_keys(edge)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [misplaced(key, COLUMN_DUMMY, ROW_DUMMY) for key in edge_keys(edge)] + [summary(SIZE)]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_row_dummy_in_a_corner_fails(tmp_path, corner):
    _, x, y, flip_x, flip_y = dummy_placements()[corner]
    x = -WIDTH if corner.endswith("left") else x
    y = -ROW_DUMMY_HEIGHT if corner.startswith("lower") else y
    write_array(tmp_path, changed({corner: (ROW_DUMMY, x, y, flip_x, flip_y)}))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [misplaced(corner, ROW_DUMMY, COLUMN_DUMMY), summary(1)]


@pytest.mark.parametrize("reverse", [False, True], ids=["right_first", "wrong_first"])
def test_wrong_dummy_over_the_right_one_fails(tmp_path, reverse):
    placements = clean_array() + [column_dummy_at(("top", 1))]
    write_array(tmp_path, placements, reverse=reverse)
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [misplaced(("top", 1), COLUMN_DUMMY, ROW_DUMMY), summary(1)]


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [f"tiled_array: no GDS file {tmp_path / 'tiled_array.gds'}", summary(0, 1)]


@pytest.mark.parametrize("content, reason", [
    (lambda good: random.Random(1).randbytes(2000),  "is not a GDS stream"),
    (lambda good: b"",                               "is not a GDS stream"),
    (lambda good: good[:len(good) // 2],             "Unexpected end-of-file"),
    (lambda good: good[:-4],                         "Unexpected end-of-file"),
], ids=["random", "empty", "half", "last_record_cut"])
def test_garbled_gds_fails(tmp_path, content, reason):
    path = write_array(tmp_path, clean_array())
    path.write_bytes(content(path.read_bytes()))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[0].startswith("tiled_array: ") and reason in lines[0]
    assert lines[1:] == [summary(0, 1)]


def test_listed_array_absent_from_its_gds_fails(tmp_path):
    path = write_array(tmp_path, clean_array(), name="other")
    path.rename(tmp_path / "tiled_array.gds")
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[0] == f"tiled_array: {tmp_path / 'tiled_array.gds'} holds no cell named tiled_array"


@pytest.mark.parametrize("placements", [list(dummy_placements().values()), []], ids=["dummies_only", "empty"])
def test_array_without_core_instances_fails(tmp_path, placements):
    # the bitcell is in the file, but not placed in the array
    write_array(tmp_path, placements)
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == ["tiled_array: holds no bitcell instance", summary(0, 1)]


@pytest.mark.parametrize("cell", ["bitcell", ROW_DUMMY, COLUMN_DUMMY])
def test_cell_without_pitch_box_fails(tmp_path, cell):
    write_array(tmp_path, clean_array(), bare=(cell,))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[0] == f"tiled_array: {cell} holds no prBoundary 235/4 box, which gives the pitch of its instances"


def test_pitch_box_of_two_shapes_fails(tmp_path):
    path = write_array(tmp_path, clean_array())
    target = db.Layout()
    target.read(str(path))
    target.cell("bitcell").shapes(target.layer(BOUNDARY.layer, BOUNDARY.datatype)).insert(db.Box(0, 0, 100, 100))
    target.write(str(path))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[0] == "tiled_array: the prBoundary 235/4 shapes of bitcell are not one box"


def test_dummy_cell_needs_no_pitch_box_unless_placed(tmp_path):
    write_array(tmp_path, without(*edge_keys("bottom"), *edge_keys("top")), bare=(ROW_DUMMY,))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[-1] == summary(2 * SIZE)


@pytest.mark.parametrize("change", ["hole", "gap", "overlap", "twice"])
def test_core_that_is_not_a_full_grid_fails(tmp_path, change):
    # columns 1 to 3 moved one grid step right or left, or one bitcell gone or doubled
    core = core_placements()
    if change == "hole":
        del core[5]
    elif change == "twice":
        core.append(core[5])
    else:
        shift = GRID if change == "gap" else -GRID
        core = [(cell, x + shift if x else x, y, flip_x, flip_y) for cell, x, y, flip_x, flip_y in core]
    write_array(tmp_path, core + list(dummy_placements().values()))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    number = {"hole": 15, "twice": 17}.get(change, 16)
    assert lines == [f"tiled_array: its {number} bitcell instances are not a full grid of abutting columns and rows",
                     summary(0, 1)]


def test_turned_instance_fails(tmp_path):
    path = write_array(tmp_path, clean_array())
    target = db.Layout()
    target.read(str(path))
    turned = db.ICplxTrans(1.0, 45.0, False, -10000, -10000)
    target.cell("tiled_array").insert(db.CellInstArray(target.cell("dummy_row_cell").cell_index(), turned))
    target.write(str(path))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines[0].startswith("tiled_array: dummy_row_cell at (")
    assert lines[0].endswith("is turned by 45 degrees, not by a multiple of 90")


def test_array_not_in_the_table_fails(tmp_path):
    write_array(tmp_path, clean_array(), name="demo_array")
    lines, status = check(tmp_path, "demo_array")
    assert status == 1
    assert lines == ["demo_array: not a listed array of kit 'sky130', so its core and dummy cells are unknown "
                     "(listed: tiled_array, bit_slice)", summary(0, 1)]


def test_empty_list_fails(tmp_path):
    assert check(tmp_path) == (["edge_dummies: no arrays to check"], 1)


def test_clean_array_beside_a_bad_one_still_fails(tmp_path, monkeypatch):
    entry = edge_dummies.ARRAYS["sky130"]["tiled_array"]
    monkeypatch.setitem(edge_dummies.ARRAYS, "sky130", {"tiled_array": entry, "open_array": entry,
                                                        "absent_array": entry})
    write_array(tmp_path, clean_array())
    write_array(tmp_path, without(("left", 0)), name="open_array")
    for order in (("tiled_array", "open_array", "absent_array"), ("absent_array", "open_array", "tiled_array")):
        lines, status = check(tmp_path, *order)
        assert status == 1
        assert missing(("left", 0)).replace("tiled_array", "open_array", 1) in lines
        assert f"absent_array: no GDS file {tmp_path / 'absent_array.gds'}" in lines
        assert lines[-1] == summary(1, 1, 1, 3)


# ----------------------------------------------------------------------------
# Dummies on chosen edges
# ----------------------------------------------------------------------------

SLICE_ROWS    = bit_slice.ARRAY_ROWS
SLICE_COLUMNS = bit_slice.ARRAY_COLUMNS
SLICE_ORIGIN  = (3000, 8000)
LEVEL_STEP    = (1000, 500)
COLUMN_CELLS  = 5000


def slice_dummies(columns=SLICE_COLUMNS, rows=SLICE_ROWS):
    """Dummy rows of a clean slice, keyed by (edge, column)."""
    return {key: value for key, value in dummy_placements(columns, rows).items()
            if isinstance(key, tuple) and key[0] in ("bottom", "top")}


def clean_slice(columns=SLICE_COLUMNS, rows=SLICE_ROWS):
    return core_placements(columns, rows) + list(slice_dummies(columns, rows).values())


def slice_without(*keys):
    sites = slice_dummies()
    for key in keys:
        del sites[key]
    return core_placements(SLICE_COLUMNS, SLICE_ROWS) + list(sites.values())


def write_slice(folder, placements, name="bit_slice", levels=2, placed=None):
    """GDS of the slice name, its leaves placed levels - 1 instances below it, the core at SLICE_ORIGIN."""
    target = db.Layout()
    target.dbu = 0.001
    top    = target.create_cell(name)
    leaves = {cell: leaf(target, cell) for cell in OUTLINES}

    # column cells below the array, walked through and ignored
    column_cells = target.create_cell("column_cells")
    column_cells.shapes(target.layer(METAL.layer, METAL.datatype)).insert(
        db.Box(0, 0, SLICE_COLUMNS * WIDTH, COLUMN_CELLS))
    below = (SLICE_ORIGIN[0], SLICE_ORIGIN[1] - ROW_DUMMY_HEIGHT - COLUMN_CELLS)
    top.insert(db.CellInstArray(column_cells.cell_index(), db.Trans(*below)))

    # each level below the first one step further, the first placed so that the steps add up to the origin
    holder = top
    first  = db.Trans(SLICE_ORIGIN[0] - (levels - 2) * LEVEL_STEP[0], SLICE_ORIGIN[1] - (levels - 2) * LEVEL_STEP[1])
    for level in range(1, levels):
        inner = target.create_cell("slice_array" if level == levels - 1 else f"slice_block{level}")
        shift = (placed or first) if level == 1 else db.Trans(*LEVEL_STEP)
        holder.insert(db.CellInstArray(inner.cell_index(), shift))
        holder = inner

    offset = db.Trans(*SLICE_ORIGIN) if levels == 1 else db.Trans()
    for cell, x, y, flip_x, flip_y in placements:
        holder.insert(db.CellInstArray(leaves[cell].cell_index(), offset * transformation(OUTLINES[cell], x, y,
                                                                                         flip_x, flip_y)))
    path = Path(folder, f"{name}.gds")
    target.write(str(path))
    return path


def slice_site(key, name="bit_slice"):
    x0, y0 = SLICE_ORIGIN
    right, top = SLICE_COLUMNS * WIDTH, SLICE_ROWS * HEIGHT
    if key in CORNER_NAMES:
        x = x0 + (0 if key.endswith("left") else right)
        y = y0 + (0 if key.startswith("lower") else top)
        return f"{name}: {key} corner at ({um(x)}, {um(y)}) um"
    edge, number = key
    if edge in ("bottom", "top"):
        x, y, kind = x0 + (2 * number + 1) * WIDTH // 2, y0 + (0 if edge == "bottom" else top), "column"
    else:
        x, y, kind = x0 + (0 if edge == "left" else right), y0 + (2 * number + 1) * HEIGHT // 2, "row"
    return f"{name}: {edge} edge, {kind} {number} at ({um(x)}, {um(y)}) um"


def slice_missing(key, name="bit_slice"):
    return f"{slice_site(key, name)} has {edge_dummies.FLAG}"


def slice_keys(edge):
    count_of = SLICE_COLUMNS if edge in ("bottom", "top") else SLICE_ROWS
    return [(edge, number) for number in range(count_of)]


def with_entry(monkeypatch, name, **fields):
    entry = Array(core="bitcell", row_dummy=ROW_DUMMY, **fields)
    monkeypatch.setitem(edge_dummies.ARRAYS["sky130"], name, entry)


def test_bit_slice_entry():
    entry = edge_dummies.ARRAYS["sky130"]["bit_slice"]
    assert entry == Array(core="bitcell", row_dummy=ROW_DUMMY, edges=("bottom", "top"))
    assert set(entry.edges) == set(bit_slice.ARRAY_EDGES)
    assert edge_dummies.listed_sides(entry) == (["bottom", "top"], [])


def test_every_kit_entry_is_well_formed():
    for arrays in edge_dummies.ARRAYS.values():
        for entry in arrays.values():
            assert edge_dummies.listed_sides(entry)[0]


@pytest.mark.parametrize("levels", [1, 2, 3])
def test_clean_slice_passes_at_any_depth(tmp_path, levels):
    write_slice(tmp_path, clean_slice(), levels=levels)
    assert check(tmp_path, "bit_slice") == (["edge_dummies: 1 array clean"], 0)


@pytest.mark.parametrize("levels", [2, 3])
@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_slice_without_a_dummy_row_names_its_edge(tmp_path, edge, levels):
    write_slice(tmp_path, slice_without(*slice_keys(edge)), levels=levels)
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [slice_missing(key) for key in slice_keys(edge)] + [summary(SLICE_COLUMNS)]


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_mirrored_array_cell_names_the_edge_of_the_slice(tmp_path, edge):
    # slice_array mirrored in y, so its own bottom row is the top row of the slice
    placed = db.Trans(db.Trans.M0, SLICE_ORIGIN[0], SLICE_ORIGIN[1] + SLICE_ROWS * HEIGHT)
    inner  = "top" if edge == "bottom" else "bottom"
    write_slice(tmp_path, slice_without(*slice_keys(inner)), placed=placed)
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [slice_missing(key) for key in slice_keys(edge)] + [summary(SLICE_COLUMNS)]


@pytest.mark.parametrize("column", [0, 1])
@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_dummy_row_one_cell_short_fails(tmp_path, edge, column):
    write_slice(tmp_path, slice_without((edge, column)))
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [slice_missing((edge, column)), summary(1)]


def test_dummy_row_cells_one_grid_step_narrow_fail(tmp_path, monkeypatch):
    monkeypatch.setitem(OUTLINES, ROW_DUMMY, (0, 0, WIDTH - GRID, ROW_DUMMY_HEIGHT))
    write_slice(tmp_path, clean_slice())
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    keys = slice_keys("bottom") + slice_keys("top")
    assert lines == [slice_missing(key) for key in keys] + [summary(len(keys))]


def test_slice_with_all_four_edges_listed_fails(tmp_path, monkeypatch):
    with_entry(monkeypatch, "bit_slice", column_dummy=COLUMN_DUMMY, corner_dummy=COLUMN_DUMMY,
               edges=edge_dummies.EDGES)
    write_slice(tmp_path, clean_slice())
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    keys = slice_keys("left") + slice_keys("right") + list(CORNER_NAMES)
    assert lines == [slice_missing(key) for key in keys] + [summary(len(keys))]


def test_unlisted_edges_take_any_cell(tmp_path, monkeypatch):
    # a dummy column on the left, a core-size cell of another kind on the right, a row dummy in a corner
    monkeypatch.setitem(OUTLINES, "neighbour", (0, 0, WIDTH, HEIGHT))
    right, top = SLICE_COLUMNS * WIDTH, SLICE_ROWS * HEIGHT
    beside = [(COLUMN_DUMMY, -COLUMN_DUMMY_WIDTH, row * HEIGHT, True, row % 2 == 1) for row in range(SLICE_ROWS)]
    beside += [("neighbour", right, row * HEIGHT, False, row % 2 == 1) for row in range(SLICE_ROWS)]
    beside += [(ROW_DUMMY, -WIDTH, top, True, False)]
    write_slice(tmp_path, clean_slice() + beside)
    assert check(tmp_path, "bit_slice") == (["edge_dummies: 1 array clean"], 0)


def test_entry_given_one_edge_as_a_word(tmp_path, monkeypatch):
    with_entry(monkeypatch, "bit_slice", edges="top")
    write_slice(tmp_path, slice_without(*slice_keys("bottom")))
    assert check(tmp_path, "bit_slice") == (["edge_dummies: 1 array clean"], 0)

    write_slice(tmp_path, slice_without(*slice_keys("top")))
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [slice_missing(key) for key in slice_keys("top")] + [summary(SLICE_COLUMNS)]


def test_corner_needs_both_of_its_edges_listed(tmp_path, monkeypatch):
    # tiled_array with its right edge unlisted, so the right corners go unchecked
    entry = edge_dummies.ARRAYS["sky130"]["tiled_array"]._replace(edges=("bottom", "top", "left"))
    monkeypatch.setitem(edge_dummies.ARRAYS["sky130"], "tiled_array", entry)
    assert edge_dummies.listed_sides(entry) == (["bottom", "top", "left"], ["lower left", "upper left"])

    for placements in (clean_array(), without(*side_keys("right"))):
        write_array(tmp_path, placements)
        assert check(tmp_path, "tiled_array") == (["edge_dummies: 1 array clean"], 0)

    write_array(tmp_path, without(*side_keys("left")))
    lines, status = check(tmp_path, "tiled_array")
    assert status == 1
    assert lines == [missing(key) for key in side_keys("left")] + [summary(SIZE + 2)]


@pytest.mark.parametrize("fields, reason", [
    ({"edges": ("bottom", "middle")},
     "its entry in ARRAYS names the unknown edge 'middle' (the edges are bottom, top, left, right)"),
    ({"edges": ("Top", "sides")},
     "its entry in ARRAYS names the unknown edges 'Top', 'sides' (the edges are bottom, top, left, right)"),
    ({"edges": ()},
     "its entry in ARRAYS lists no edges, so nothing of it would be checked"),
    ({"edges": ("top", "right")},
     "its entry in ARRAYS lists the right edge but no column dummy"),
    ({"edges": ("left", "right"), "corner_dummy": COLUMN_DUMMY},
     "its entry in ARRAYS lists the left and right edges but no column dummy"),
    ({"edges": ("top", "left"), "column_dummy": COLUMN_DUMMY},
     "its entry in ARRAYS lists the upper left corner but no corner dummy"),
], ids=["unknown", "two_unknown", "none", "no_column_dummy", "two_without_column_dummy", "no_corner_dummy"])
def test_faulty_entry_is_refused(tmp_path, monkeypatch, fields, reason):
    with_entry(monkeypatch, "bit_slice", **fields)
    write_slice(tmp_path, clean_slice())
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [f"bit_slice: {reason}", summary(0, 1)]


def test_entry_without_row_dummy_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(edge_dummies.ARRAYS["sky130"], "bit_slice", Array(core="bitcell", edges=("bottom",)))
    write_slice(tmp_path, clean_slice())
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == ["bit_slice: its entry in ARRAYS lists the bottom edge but no row dummy", summary(0, 1)]


def test_missing_slice_gds_fails(tmp_path):
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [f"bit_slice: no GDS file {tmp_path / 'bit_slice.gds'}", summary(0, 1)]


def test_slice_gds_holding_only_its_array_cell_fails(tmp_path):
    path = write_slice(tmp_path, clean_slice(), name="slice_array", levels=1)
    path.rename(tmp_path / "bit_slice.gds")
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == [f"bit_slice: {tmp_path / 'bit_slice.gds'} holds no cell named bit_slice", summary(0, 1)]


def test_slice_without_core_fails(tmp_path):
    write_slice(tmp_path, list(slice_dummies().values()))
    lines, status = check(tmp_path, "bit_slice")
    assert status == 1
    assert lines == ["bit_slice: holds no bitcell instance", summary(0, 1)]


# ----------------------------------------------------------------------------
# Arrays written by Magic
# ----------------------------------------------------------------------------

def magic_leaf(name):
    left, bottom, right, top = OUTLINES[name]
    cell = Cell(name)
    cell.paint("first_metal", Box(left - OVERHANG, bottom - OVERHANG, right, top))
    cell.outline = Box(left, bottom, right, top)
    return cell


def magic_array(placements):
    leaves = {name: magic_leaf(name) for name in OUTLINES}
    array = Cell("tiled_array")
    for cell, x, y, flip_x, flip_y in placements:
        array.instance(leaves[cell], x, y, flip_x, flip_y)
    array.outline = Box(-COLUMN_DUMMY_WIDTH, -HEIGHT, SIZE * WIDTH + COLUMN_DUMMY_WIDTH, SIZE * HEIGHT + HEIGHT)
    return array


@pytest.mark.parametrize("complete", [True, False], ids=["clean", "left_column_removed"])
def test_magic_array_is_read(tmp_path, complete):
    placements = clean_array() if complete else without(*side_keys("left"))
    gds = layout.build(magic_array(placements), sky130, tmp_path)
    lines, status = check(gds.parent, "tiled_array")
    if complete:
        assert (lines, status) == (["edge_dummies: 1 array clean"], 0)
    else:
        assert status == 1
        assert lines == [missing(key) for key in side_keys("left")] + [summary(SIZE + 2)]


def magic_slice(edges):
    # core-size leaves, because the array generator takes dummies of the core pitch only
    leaves = {}
    for name in ("bitcell", ROW_DUMMY):
        leaves[name] = Cell(name)
        leaves[name].paint("first_metal", Box(-OVERHANG, -OVERHANG, WIDTH, HEIGHT))
        leaves[name].outline = Box(0, 0, WIDTH, HEIGHT)
    array = tiled_array.tiled(bit_slice.ARRAY, leaves["bitcell"], SLICE_ROWS, SLICE_COLUMNS, edges,
                              dummy_row=leaves[ROW_DUMMY])
    # the core at the origin of the slice tests
    top    = Cell("bit_slice")
    bottom = SLICE_ORIGIN[1] - (HEIGHT if "bottom" in edges else 0)
    top.instance(array, SLICE_ORIGIN[0], bottom)
    top.outline = Box(SLICE_ORIGIN[0], bottom, SLICE_ORIGIN[0] + array.outline.width, bottom + array.outline.height)
    return top


@pytest.mark.parametrize("edges", [bit_slice.ARRAY_EDGES, ("top",)], ids=["both_rows", "bottom_row_removed"])
def test_magic_slice_is_read(tmp_path, edges):
    # slice_array drawn by the array generator and placed in bit_slice
    gds = layout.build(magic_slice(edges), sky130, tmp_path)
    lines, status = check(gds.parent, "bit_slice")
    if set(edges) == {"bottom", "top"}:
        assert (lines, status) == (["edge_dummies: 1 array clean"], 0)
    else:
        assert status == 1
        assert lines == [slice_missing(key) for key in slice_keys("bottom")] + [summary(SLICE_COLUMNS)]


def test_built_bitcell_carries_its_pitch_box(tmp_path):
    cell = bitcell.layout(sky130, sizes.load("sky130"))
    gds = layout.build(cell, sky130, tmp_path)
    target = db.Layout()
    target.read(str(gds))
    box = edge_dummies.pitch_box(target, "bitcell", BOUNDARY)
    outline = cell.outline
    assert (box.left, box.bottom, box.right, box.top) == (outline.left, outline.bottom, outline.right, outline.top)
    assert target.cell("bitcell").bbox() != box


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "yertime.checks", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_command_exit_codes(tmp_path):
    write_array(tmp_path, clean_array())
    done = command("edge_dummies", "--kit", "sky130", "--gds-folder", str(tmp_path), "tiled_array")
    assert (done.returncode, done.stdout, done.stderr) == (0, "edge_dummies: 1 array clean\n", "")

    write_array(tmp_path, without(("right", 3)))
    done = command("edge_dummies", "--kit", "sky130", "--gds-folder", str(tmp_path), "tiled_array")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [missing(("right", 3)), summary(1)]

    (tmp_path / "tiled_array.gds").write_bytes(b"")
    done = command("edge_dummies", "--kit", "sky130", "--gds-folder", str(tmp_path), "tiled_array")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == summary(0, 1)


def test_command_checks_the_listed_arrays_by_default(tmp_path):
    done = command("edge_dummies", "--kit", "sky130", "--gds-folder", str(tmp_path))
    assert done.returncode == 1
    for name in edge_dummies.listed_cells("sky130"):
        assert f"{name}: no GDS file" in done.stdout


@pytest.mark.parametrize("arguments, stderr", [
    (("edge_dummies", "--kit", "nokit", "tiled_array"), "the known kits are sky130"),
    (("edge_dummies", "tiled_array"),                   "--kit"),
])
def test_command_line_errors_fail(arguments, stderr):
    done = command(*arguments)
    assert done.returncode == 2
    assert stderr in done.stderr


def test_command_without_klayout_fails(tmp_path):
    # an empty klayout package ahead of the real one on the path
    (tmp_path / "klayout").mkdir()
    (tmp_path / "klayout" / "__init__.py").write_text("")
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(tmp_path), str(ROOT)])}
    done = command("edge_dummies", "--kit", "sky130", "--gds-folder", str(tmp_path), "tiled_array", env=env)
    assert done.returncode == 1
    assert "klayout is not installed" in done.stderr
