# ----------------------------------------------------------------------------
# test_checks.py : own layout checks on generated GDS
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
from yertime.checks import CheckError, guard_ring, layers
from yertime.kits import sky130
from yertime.layout import Box, Cell

ROOT   = Path(__file__).resolve().parents[1]
LAYERS = layers.kit_layers("sky130")

# ----------------------------------------------------------------------------
# Shapes, nm
# ----------------------------------------------------------------------------
GRID            = 5
DEVICE_WIDTH    = 1000
DEVICE_HEIGHT   = 420
GATE_LENGTH     = 150
GATE_OVERHANG   = 130
IMPLANT_MARGIN  = 125
WELL_MARGIN     = 180
RING_WIDTH      = 300
RING_CLEARANCE  = 800
DEVICE_PITCH    = 6000


def device(x, y, implant):
    middle = x + DEVICE_WIDTH // 2
    return [
        ("diffusion", (x, y, x + DEVICE_WIDTH, y + DEVICE_HEIGHT)),
        ("poly",      (middle - GATE_LENGTH // 2, y - GATE_OVERHANG,
                       middle + GATE_LENGTH // 2, y + DEVICE_HEIGHT + GATE_OVERHANG)),
        (implant,     (x - IMPLANT_MARGIN, y - IMPLANT_MARGIN,
                       x + DEVICE_WIDTH + IMPLANT_MARGIN, y + DEVICE_HEIGHT + IMPLANT_MARGIN)),
    ]


def nmos(x=0, y=0):
    return device(x, y, "n_implant")


def pmos(x=0, y=0, well_margin=WELL_MARGIN):
    return device(x, y, "p_implant") + [
        ("nwell", (x - well_margin, y - well_margin,
                   x + DEVICE_WIDTH + well_margin, y + DEVICE_HEIGHT + well_margin)),
    ]


def frame(left, bottom, right, top, width, gap=0):
    middle = (left + right) // 2
    bottom_sides = [(left, bottom, middle, bottom + width), (middle + gap, bottom, right, bottom + width)]
    return bottom_sides + [
        (left, top - width, right, top),
        (left, bottom, left + width, top),
        (right - width, bottom, right, top),
    ]


def ring(kind, x=0, y=0, width=DEVICE_WIDTH, height=DEVICE_HEIGHT, gap=0, implant_gap=0,
         well_margin=WELL_MARGIN, well_frame=False):
    """A tap ring of kind p or n around the area of width by height at (x, y)."""
    left, bottom = x - RING_CLEARANCE, y - RING_CLEARANCE
    right, top   = x + width + RING_CLEARANCE, y + height + RING_CLEARANCE
    implant      = {"p": "p_implant", "n": "n_implant"}[kind]
    shapes  = [("tap", box) for box in frame(left, bottom, right, top, RING_WIDTH, gap)]
    shapes += [(implant, box) for box in frame(left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN,
                                               right + IMPLANT_MARGIN, top + IMPLANT_MARGIN,
                                               RING_WIDTH + 2 * IMPLANT_MARGIN, implant_gap)]
    if kind == "n":
        well = (left - well_margin, bottom - well_margin, right + well_margin, top + well_margin)
        boxes = frame(*well, RING_WIDTH + 2 * well_margin) if well_frame else [well]
        shapes += [("nwell", box) for box in boxes]
    return shapes


def draw(target, cell, shapes):
    for role, box in shapes:
        layer = LAYERS[role]
        cell.shapes(target.layer(layer.layer, layer.datatype)).insert(db.Box(*box))


def write_gds(folder, name, shapes, child=None, placements=()):
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(name)
    draw(target, top, shapes)
    if child:
        subcell = target.create_cell("finger")
        draw(target, subcell, child)
        for transformation in placements:
            top.insert(db.CellInstArray(subcell.cell_index(), transformation))
    path = Path(folder, f"{name}.gds")
    target.write(str(path))
    return path


def check(folder, *names):
    return guard_ring.run(names, folder, LAYERS)


def flags(lines):
    return [line for line in lines if guard_ring.FLAG in line]


def um(nm):
    return f"{nm / 1000:.3f}"


def centre(x=0, y=0):
    return f"({um(x + DEVICE_WIDTH // 2)}, {um(y + DEVICE_HEIGHT // 2)}) um"


# ----------------------------------------------------------------------------
# Layer numbers against the kit's own files
# ----------------------------------------------------------------------------

def klayout_layers():
    properties = sky130.pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    return {(name, int(layer), int(datatype)) for name, layer, datatype
            in re.findall(r"<name>(\w+)\.drawing - (\d+)/(\d+)</name>", properties.read_text())}


def magic_gds_layers():
    text = (sky130.magicrc().parent / "sky130A.tech").read_text()
    section = text.split("\nstyle gdsii", 1)[1].split("\nstyle ", 1)[0]
    found, name = set(), None
    for line in section.splitlines():
        words = line.split()
        if words[:1] in (["layer"], ["templayer"]):
            name = words[1] if words[0] == "layer" else None
        elif words[:1] == ["calma"] and name:
            found.add((name.lower(), int(words[1]), int(words[2])))
    return found


def test_layer_numbers_match_the_kit():
    klayout, magic = klayout_layers(), magic_gds_layers()
    for layer in LAYERS.values():
        assert (layer.name, layer.layer, layer.datatype) in klayout, layer
        assert (layer.name, layer.layer, layer.datatype) in magic, layer


def test_unknown_kit_names_the_known_ones():
    for lookup in (layers.kit_layers, guard_ring.listed_cells):
        with pytest.raises(CheckError, match="'nokit': the known kits are sky130"):
            lookup("nokit")


# ----------------------------------------------------------------------------
# Clean cells
# ----------------------------------------------------------------------------

def test_nmos_in_p_tap_ring_passes(tmp_path):
    write_gds(tmp_path, "cell", nmos() + ring("p"))
    assert check(tmp_path, "cell") == (["guard_ring: 1 cell clean"], 0)


def test_pmos_in_n_tap_ring_passes(tmp_path):
    write_gds(tmp_path, "cell", pmos() + ring("n"))
    assert check(tmp_path, "cell") == (["guard_ring: 1 cell clean"], 0)


@pytest.mark.parametrize("order", [("n", "p"), ("p", "n")])
def test_two_devices_in_rings_of_their_types_pass(tmp_path, order):
    shapes = []
    for position, kind in enumerate(order):
        x = position * DEVICE_PITCH
        shapes += (nmos(x) if kind == "p" else pmos(x)) + ring(kind, x)
    write_gds(tmp_path, "sense_amp", shapes)
    assert check(tmp_path, "sense_amp") == (["guard_ring: 1 cell clean"], 0)


def test_devices_in_subcells_are_found(tmp_path):
    # two copies of one NMOS, the second mirrored above the first
    above = 2 * DEVICE_HEIGHT + 500
    left, right = db.Trans(0, 0), db.Trans(db.Trans.M0, 0, above)
    write_gds(tmp_path, "ringed", ring("p", height=above), child=nmos(), placements=[left, right])
    assert check(tmp_path, "ringed") == (["guard_ring: 1 cell clean"], 0)

    outside = db.Trans(DEVICE_PITCH, 0)
    write_gds(tmp_path, "half", ring("p"), child=nmos(), placements=[left, outside])
    lines, status = check(tmp_path, "half")
    assert status == 1
    assert flags(lines) == [f"half: NMOS at {centre(DEVICE_PITCH)} {guard_ring.FLAG} P-tap ring"]


# ----------------------------------------------------------------------------
# Rings that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, devices", [("p", nmos), ("n", pmos)])
def test_ring_with_one_grid_step_gap_fails(tmp_path, kind, devices):
    write_gds(tmp_path, "closed", devices() + ring(kind))
    write_gds(tmp_path, "open", devices() + ring(kind, gap=GRID))
    lines, status = check(tmp_path, "closed", "open")
    assert status == 1
    assert len(flags(lines)) == 1
    assert flags(lines)[0].startswith("open: ")


def test_implant_cut_across_the_ring_fails(tmp_path):
    write_gds(tmp_path, "cell", nmos() + ring("p", implant_gap=GRID))
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert flags(lines) == [f"cell: NMOS at {centre()} {guard_ring.FLAG} P-tap ring"]


@pytest.mark.parametrize("well_margin, clean", [(0, True), (-GRID, False)])
def test_n_tap_ring_must_lie_in_the_well(tmp_path, well_margin, clean):
    write_gds(tmp_path, "cell", pmos() + ring("n", well_margin=well_margin))
    assert check(tmp_path, "cell")[1] == (0 if clean else 1)


@pytest.mark.parametrize("overlap, clean", [(0, True), (GRID, False)])
def test_p_tap_ring_must_stay_off_the_well(tmp_path, overlap, clean):
    edge  = DEVICE_WIDTH + RING_CLEARANCE - overlap
    nwell = ("nwell", (edge, -RING_CLEARANCE, edge + 2000, DEVICE_HEIGHT + RING_CLEARANCE))
    write_gds(tmp_path, "cell", nmos() + ring("p") + [nwell])
    assert check(tmp_path, "cell")[1] == (0 if clean else 1)


@pytest.mark.parametrize("kind, devices, wanted", [
    ("n", nmos, "NMOS"),
    ("p", pmos, "PMOS"),
])
def test_ring_of_the_wrong_type_fails(tmp_path, kind, devices, wanted):
    # the N-tap ring on a ring of n-well, so that the NMOS stays off the well
    write_gds(tmp_path, "cell", devices() + ring(kind, well_frame=True))
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert flags(lines) == [f"cell: {wanted} at {centre()} {guard_ring.FLAG} {guard_ring.RING_OF[wanted]}"]


@pytest.mark.parametrize("ringed", [0, 1])
def test_ring_round_all_but_one_device_names_that_one(tmp_path, ringed):
    positions = (0, DEVICE_PITCH)
    shapes = nmos(positions[0]) + nmos(positions[1]) + ring("p", positions[ringed])
    write_gds(tmp_path, "cell", shapes)
    lines, status = check(tmp_path, "cell")
    assert status == 1
    bare = positions[1 - ringed]
    assert flags(lines) == [f"cell: NMOS at {centre(bare)} {guard_ring.FLAG} P-tap ring"]
    assert lines[-1] == "guard_ring: 1 device flagged, 0 cells not checked, 0 of 1 cell clean"


def test_one_ring_round_both_types_fails(tmp_path):
    shapes = nmos() + pmos(0, 2 * DEVICE_HEIGHT) + ring("p", height=3 * DEVICE_HEIGHT)
    write_gds(tmp_path, "cell", shapes)
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert flags(lines) == [f"cell: PMOS at {centre(0, 2 * DEVICE_HEIGHT)} {guard_ring.FLAG} N-tap ring in n-well"]


# ----------------------------------------------------------------------------
# Devices of no known type
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("well_margin, message", [
    (0,     "PMOS at"),
    (-GRID, "MOS at (0.500, 0.210) um of no known type"),
])
def test_pmos_must_lie_in_the_well(tmp_path, well_margin, message):
    write_gds(tmp_path, "cell", pmos(well_margin=well_margin))
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert lines[0].startswith(f"cell: {message}")


WELL_OVER_DEVICE = ("nwell", (-WELL_MARGIN, -WELL_MARGIN,
                              DEVICE_WIDTH + WELL_MARGIN, DEVICE_HEIGHT + WELL_MARGIN))


@pytest.mark.parametrize("shapes", [
    nmos() + [WELL_OVER_DEVICE],
    nmos() + [("p_implant", (0, 0, GRID, DEVICE_HEIGHT))],
    [shape for shape in nmos() if shape[0] != "n_implant"],
], ids=["nmos_in_well", "both_implants", "no_implant"])
def test_device_of_no_known_type_fails(tmp_path, shapes):
    write_gds(tmp_path, "cell", shapes + ring("p"))
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert lines[0] == "cell: MOS at (0.500, 0.210) um of no known type, neither N+ off the n-well nor P+ in it"


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_cell_without_devices_fails(tmp_path):
    # the lone guard_ring cell holds a ring and no device, so it is never listed
    write_gds(tmp_path, "guard_ring", ring("p"))
    lines, status = check(tmp_path, "guard_ring")
    assert status == 1
    assert lines[0] == "guard_ring: holds no MOS device (no poly 66/20 over diff 65/20)"


def test_missing_gds_fails(tmp_path):
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert lines == [f"cell: no GDS file {tmp_path / 'cell.gds'}",
                     "guard_ring: 0 devices flagged, 1 cell not checked, 0 of 1 cell clean"]


@pytest.mark.parametrize("content, reason", [
    (lambda good: random.Random(1).randbytes(2000),  "is not a GDS stream"),
    (lambda good: b"",                               "is not a GDS stream"),
    (lambda good: good[:len(good) // 2],             "Unexpected end-of-file"),
    (lambda good: good[:-4],                         "Unexpected end-of-file"),
])
def test_garbled_gds_fails(tmp_path, content, reason):
    path = write_gds(tmp_path, "cell", nmos() + ring("p"))
    path.write_bytes(content(path.read_bytes()))
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert lines[0].startswith("cell: ") and reason in lines[0]


def test_empty_list_fails(tmp_path):
    assert check(tmp_path) == (["guard_ring: no cells to check"], 1)


def test_listed_cell_absent_from_its_gds_fails(tmp_path):
    path = write_gds(tmp_path, "other", nmos() + ring("p"))
    path.rename(tmp_path / "cell.gds")
    lines, status = check(tmp_path, "cell")
    assert status == 1
    assert lines[0] == f"cell: {tmp_path / 'cell.gds'} holds no cell named cell"


def test_clean_cell_beside_a_bad_one_still_fails(tmp_path):
    write_gds(tmp_path, "clean", nmos() + ring("p"))
    for order in (("clean", "missing"), ("missing", "clean")):
        lines, status = check(tmp_path, *order)
        assert status == 1
        assert lines[-1] == "guard_ring: 0 devices flagged, 1 cell not checked, 1 of 2 cells clean"


# ----------------------------------------------------------------------------
# Layouts written by Magic
# ----------------------------------------------------------------------------

def magic_cell(rings):
    cell = Cell("probe")
    cell.paint("ndiff", Box(0, 0, 1000, 420))
    cell.paint("poly", Box(425, -200, 575, 620))
    cell.paint("nwell", Box(3800, -1200, 7200, 1620))
    cell.paint("pdiff", Box(5000, 0, 6000, 420))
    cell.paint("poly", Box(5425, -200, 5575, 620))
    if rings:
        for box in frame(-1000, -1000, 2000, 1420, RING_WIDTH):
            cell.paint("ptap", Box(*box))
        for box in frame(4000, -1000, 7000, 1420, RING_WIDTH):
            cell.paint("ntap", Box(*box))
    return cell


@pytest.mark.parametrize("rings, status", [(True, 0), (False, 1)])
def test_magic_layout_is_read(tmp_path, rings, status):
    gds = layout.build(magic_cell(rings), sky130, tmp_path)
    lines, found = check(gds.parent, "probe")
    assert found == status
    assert len(flags(lines)) == (0 if rings else 2)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "yertime.checks", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_command_exit_codes(tmp_path):
    write_gds(tmp_path, "clean", nmos() + ring("p"))
    write_gds(tmp_path, "bare", nmos())
    done = command("guard_ring", "--kit", "sky130", "--gds-folder", str(tmp_path), "clean")
    assert (done.returncode, done.stdout, done.stderr) == (0, "guard_ring: 1 cell clean\n", "")

    done = command("guard_ring", "--kit", "sky130", "--gds-folder", str(tmp_path), "clean", "bare")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [
        f"bare: NMOS at {centre()} {guard_ring.FLAG} P-tap ring",
        "guard_ring: 1 device flagged, 0 cells not checked, 1 of 2 cells clean",
    ]


def test_command_checks_the_listed_cells_by_default(tmp_path):
    done = command("guard_ring", "--kit", "sky130", "--gds-folder", str(tmp_path))
    assert done.returncode == 1
    for name in guard_ring.listed_cells("sky130"):
        assert f"{name}: no GDS file" in done.stdout


@pytest.mark.parametrize("arguments, stderr", [
    (("guard_ring", "--kit", "nokit", "cell"), "the known kits are sky130"),
    (("nocheck", "--kit", "sky130", "cell"),   "invalid choice: 'nocheck'"),
    (("guard_ring", "cell"),                   "--kit"),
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
    done = command("guard_ring", "--kit", "sky130", "--gds-folder", str(tmp_path), "cell", env=env)
    assert done.returncode == 1
    assert "klayout is not installed" in done.stderr
