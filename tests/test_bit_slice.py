# ----------------------------------------------------------------------------
# test_bit_slice.py : stack, routes and via stacks of the bit slice
# ----------------------------------------------------------------------------

from dataclasses import replace
from operator import attrgetter

import pytest

from yertime import cells
from yertime.cells import bit_slice, bitcell
from yertime.cells.bit_slice import METALS, VIAS
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError, Port

STACK = ("latch", "sa", "driver", "mux0", "pre0", "array")


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def plan(table):
    return bit_slice.plan(sky130, table)


@pytest.fixture(scope="module")
def v():
    return bit_slice.vias(sky130)


def shapes(plan, role):
    return [box for found, box in plan.shapes if found == role]


def inside(box, other):
    return other.left <= box.left and other.bottom <= box.bottom and box.right <= other.right and box.top <= other.top


def encloses(outer, tile, side, along):
    # outer beyond tile by side on all edges, or more along one axis
    margins = (tile.left - outer.left, outer.right - tile.right, tile.bottom - outer.bottom, outer.top - tile.top)
    return min(margins) >= side and (min(margins[:2]) >= along or min(margins[2:]) >= along)


# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------

def test_ports_follow_the_declared_order(table):
    cell = bit_slice.layout(sky130, table)
    assert tuple(cell.port_names()) == bit_slice.PORTS
    assert len(bit_slice.PORTS) == 27


def test_slice_is_two_columns_wide(plan, table):
    assert plan.outline == Box(0, 0, 2 * bitcell.plan(sky130, table).width, plan.outline.top)


def test_parts_abut_from_the_latch_up(plan):
    places = {place.name: place for place in plan.places}
    y = 0
    for name in STACK:
        assert places[name].y == y, name
        y += places[name].cell.outline.height
    assert y == plan.outline.top


def test_second_column_is_mirrored(plan):
    places = {place.name: place for place in plan.places}
    assert not places["mux0"].flip_x and places["mux1"].flip_x
    assert not places["pre0"].flip_x and places["pre1"].flip_x
    assert places["mux1"].x == places["pre1"].x == places["mux0"].cell.outline.width


def test_array_is_the_slice_array(plan):
    array = {place.name: place for place in plan.places}["array"].cell
    assert array.name == bit_slice.ARRAY
    rows = {instance.y for instance in array.instances}
    columns = {instance.x for instance in array.instances}
    assert len(rows) == bit_slice.ARRAY_ROWS + 2 and len(columns) == bit_slice.ARRAY_COLUMNS
    assert {instance.cell.name for instance in array.instances} == {"bitcell", "dummy_row_cell"}


def test_every_probe_is_labelled(plan):
    assert sorted(name for name, _, _ in plan.labels) == sorted(bit_slice.PROBES)
    for name, role, box in plan.labels:
        assert (role, box) in plan.shapes, name


# ----------------------------------------------------------------------------
# Latch orientation
# ----------------------------------------------------------------------------

def swapped(cell, first, second):
    names = {first: second, second: first}
    ports = [Port(names.get(port.name, port.name), port.layer, port.box, port.use) for port in cell.ports]
    return replace(cell, ports=ports)


def test_latch_mirrored_when_the_outputs_would_cross(plan):
    places = {place.name: place for place in plan.places}
    sa_out = places["sa"].port("OUT", "second_metal")[1]
    sa_outb = places["sa"].port("OUTB", "second_metal")[1]
    latch_out = places["latch"].port("OUT", "second_metal")[1]
    latch_outb = places["latch"].port("OUTB", "second_metal")[1]
    assert (sa_out.left < sa_outb.left) == (latch_out.left < latch_outb.left)


def test_latch_kept_when_the_outputs_lie_in_order(table, monkeypatch):
    drawn = bit_slice.parts(sky130, table)
    flipped = {place.name: place for place in bit_slice.plan(sky130, table).places}["latch"].flip_x
    drawn["dout_latch"] = swapped(drawn["dout_latch"], "OUT", "OUTB")
    monkeypatch.setattr(bit_slice, "parts", lambda kit, sizes: drawn)
    places = {place.name: place for place in bit_slice.plan(sky130, table).places}
    assert places["latch"].flip_x is not flipped


def test_part_of_the_wrong_width_is_refused(table, monkeypatch):
    drawn = bit_slice.parts(sky130, table)
    latch = drawn["dout_latch"]
    drawn["dout_latch"] = replace(latch, outline=Box(0, 0, latch.outline.width - 10, latch.outline.height))
    monkeypatch.setattr(bit_slice, "parts", lambda kit, sizes: drawn)
    with pytest.raises(LayoutError, match="dout_latch is 11370 nm wide"):
        bit_slice.plan(sky130, table)


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0, 3), (1, 3), (1, 2), (2, 3), (0, 1)])
@pytest.mark.parametrize("along", ["x", "y"])
def test_stack_meets_the_via_rules(v, low, high, along):
    found = bit_slice.stack(v, sky130.GRID, 1000, 2000, low, high, along)
    for level in range(low, high):
        tile = bit_slice.pad(found, VIAS[level])
        assert (tile.width, tile.height) == (v.tile[level], v.tile[level])
        below, above = bit_slice.pad(found, METALS[level]), bit_slice.pad(found, METALS[level + 1])
        if level > low:
            assert encloses(below, tile, v.around[level][0], v.beyond[level][0])
        assert encloses(above, tile, v.around[level][1], v.beyond[level][1])
    for level in range(low + 1, high):
        metal = bit_slice.pad(found, METALS[level])
        assert metal.width * metal.height >= v.area[level], METALS[level]
    assert [role for role, _ in found if role in METALS] == list(METALS[low:high + 1])


def test_stack_pads_lie_along_the_axis_asked(v):
    across = bit_slice.pad(bit_slice.stack(v, sky130.GRID, 0, 0, 1, 3, "x"), "third_metal")
    upright = bit_slice.pad(bit_slice.stack(v, sky130.GRID, 0, 0, 1, 3, "y"), "third_metal")
    assert across.width > across.height and upright.height > upright.width


@pytest.mark.parametrize("low, high", [(2, 2), (3, 1), (-1, 2), (0, 4)])
def test_stack_refuses_levels_out_of_order(v, low, high):
    with pytest.raises(LayoutError, match="no via stack"):
        bit_slice.stack(v, sky130.GRID, 0, 0, low, high)


# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------

def test_select_tracks_cross_the_slice(plan, v):
    tracks = [box for box in shapes(plan, "third_metal") if box.width == plan.outline.width]
    assert len(tracks) == len(bit_slice.TRACKS)
    tracks.sort(key=lambda box: box.bottom)
    for lower, upper in zip(tracks, tracks[1:]):
        assert upper.bottom - lower.top >= v.space[2]
    ports = {name: box for name, role, box, _ in plan.ports if role == "third_metal"}
    assert sorted(ports) == sorted(bit_slice.SELECTS)
    for name in bit_slice.TRACKS:
        assert any(inside(ports[name], track) for track in tracks), name


@pytest.mark.parametrize("column", range(bit_slice.ARRAY_COLUMNS))
@pytest.mark.parametrize("side", ["COL", "COL_B"])
def test_each_select_reaches_its_own_column(plan, column, side):
    places = {place.name: place for place in plan.places}
    stub = places[f"mux{column}"].port(side, "second_metal")[1]
    name = f"COL{column}{side[3:]}"
    track = {port: box for port, role, box, _ in plan.ports if role == "third_metal"}[name]
    vias = [box for box in shapes(plan, "second_via") if inside(box, Box(stub.left, stub.bottom - 20,
                                                                         stub.right, stub.top + 20))]
    assert len(vias) == 1
    jogs = [box for box in shapes(plan, "fourth_metal")
            if box.left <= vias[0].left and box.right >= vias[0].right
            and box.bottom <= min(vias[0].bottom, track.bottom) and box.top >= max(vias[0].top, track.top)]
    assert len(jogs) == 1


def test_tracks_that_do_not_fit_are_refused(table, monkeypatch):
    drawn = bit_slice.parts(sky130, table)
    mux = drawn["column_mux"]
    col = next(port for port in mux.ports if port.name == "COL")
    moved = [Port(port.name, port.layer, Box(port.box.left, col.box.bottom + 2000, port.box.right,
                                             col.box.top + 2000), port.use) if port.name == "COL_B" else port
             for port in mux.ports]
    drawn["column_mux"] = replace(mux, ports=moved)
    monkeypatch.setattr(bit_slice, "parts", lambda kit, sizes: drawn)
    with pytest.raises(LayoutError, match="select tracks do not fit"):
        bit_slice.plan(sky130, table)


def test_every_array_ground_line_reaches_the_strap(plan):
    places = {place.name: place for place in plan.places}
    lines = {(box.bottom + box.top) // 2 for role, box in places["array"].ports("VSS") if role == "second_metal"}
    assert len(lines) == bit_slice.ARRAY_ROWS + 3
    strap = next(box for name, role, box, _ in plan.ports if name == "VSS")
    for y in lines:
        assert any(box.left >= strap.left and box.right <= strap.right and box.bottom < y < box.top
                   for box in shapes(plan, "third_via")), y


def test_supply_straps_run_from_the_bottom_edge(plan, v):
    straps = {name: box for name, role, box, _ in plan.ports if name in ("VDD", "VSS")}
    assert all(box.bottom == 0 for box in straps.values())
    assert straps["VSS"].left - straps["VDD"].right >= v.space[3]


def test_output_routes_do_not_cross(plan):
    routes = [box for box in shapes(plan, "third_metal") if box.width != plan.outline.width]
    labels = {name: box for name, role, box in plan.labels if role == "third_metal"}
    assert sorted(labels) == ["OUT", "OUTB"]
    near = {name: [box for box in routes if box.left <= labels[name].left and box.right >= labels[name].right
                   and box.bottom <= labels[name].bottom and box.top >= labels[name].top] for name in labels}
    for box in near["OUT"]:
        for other in near["OUTB"]:
            assert box.right <= other.left or other.right <= box.left or box.top <= other.bottom \
                or other.top <= box.bottom


# ----------------------------------------------------------------------------
# SAE tap
# ----------------------------------------------------------------------------

def blocker(x, y):
    # a part holding one second-metal shape near (x, y) and a line to tap
    cell = Cell("part", paints=[("second_metal", Box(x - 100, y + 300, x + 100, y + 500)),
                                ("second_metal", Box(0, y - 70, 20000, y + 70))],
                outline=Box(0, 0, 20000, 2 * y))
    return bit_slice.Place("part", cell, 0, 0)


def test_sae_tap_skips_a_blocked_place(v):
    place = blocker(1000, 1000)
    line_box = Box(0, 930, 20000, 1070)
    found = bit_slice.clear_x(range(1000, 3000, 5), [(place, line_box, 1, 1000)], v, sky130.GRID)
    assert found is not None and found > 1000
    pad_box = bit_slice.pad(bit_slice.stack(v, sky130.GRID, found, 1000, 1, 3), "second_metal")
    assert pad_box.left - 1100 >= v.space[1] or pad_box.top <= 1300 - v.space[1]
    assert bit_slice.clear_x(range(found - 5, found - 4, 5), [(place, line_box, 1, 1000)], v, sky130.GRID) is None


def test_sae_tap_with_no_room_is_none(v):
    place = blocker(1000, 1000)
    line_box = Box(0, 930, 20000, 1070)
    assert bit_slice.clear_x(range(900, 1100, 5), [(place, line_box, 1, 1000)], v, sky130.GRID) is None


def test_sae_reaches_the_latch(plan):
    places = {place.name: place for place in plan.places}
    latch_y = sum(attrgetter("bottom", "top")(places["latch"].port("SAE")[1])) // 2
    sa_y = sum(attrgetter("bottom", "top")(places["sa"].port("SAE")[1])) // 2
    jog_y = places["sa"].y

    def riser(low, high):
        found = [box for box in shapes(plan, "fourth_metal")
                 if box.bottom + box.width // 2 == low and box.top - box.width // 2 == high]
        assert len(found) == 1
        return (found[0].left + found[0].right) // 2

    upper, lower = riser(jog_y, sa_y), riser(latch_y, jog_y)
    if upper != lower:
        assert any(box.left < min(upper, lower) and box.right > max(upper, lower) and box.bottom < jog_y < box.top
                   for box in shapes(plan, "third_metal"))
    for x, y in ((upper, sa_y), (lower, latch_y), (upper, jog_y), (lower, jog_y)):
        assert any(box.left < x < box.right and box.bottom < y < box.top for box in shapes(plan, "third_via"))
