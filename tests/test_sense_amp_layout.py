# ----------------------------------------------------------------------------
# test_sense_amp_layout.py : sense-amp floorplan, pairs, rings and devices
# ----------------------------------------------------------------------------

import copy
from collections import Counter

import pytest

from test_layout import extracted
from yertime import layout
from yertime.cells import bitcell, sense_amp
from yertime.checks import guard_ring, layers
from yertime.kits import sizes, sky130
from yertime.layout import Box, LayoutError

RULE = sky130.RULES


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def plan(table):
    return sense_amp.plan(sky130, table)


def changed(table, **values):
    copied = copy.deepcopy(table)
    copied["sense_amp"].update(values)
    return copied


def port(plan, name):
    return next((role, box) for port_name, role, box, _ in plan.ports if port_name == name)


def centroid(boxes):
    return sum(box.left + box.right for box in boxes) / (2 * len(boxes))


def fingers(parts, letter=None):
    # poly fingers of the segments, of one gate letter of each segment's order
    found = []
    for part in parts:
        for bar in part.device.gates:
            if letter is None or bar.name == letter:
                found += [part.device.fingers[index] for index in bar.fingers]
    return found


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_cell_spans_two_columns(table, plan):
    column = bitcell.plan(sky130, table)
    assert plan.width == 2 * column.width == 11380
    assert plan.outline == Box(0, 0, plan.width, plan.height)
    assert all(0 <= box.left and box.right <= plan.width and 0 <= box.bottom and box.top <= plan.height
               for _, box in plan.shapes)


def test_bitlines_enter_at_the_bitline_positions_of_the_first_column(table, plan):
    column = bitcell.plan(sky130, table)
    for name, x in (("BL", column.access_centre), ("BLB", column.width - column.access_centre)):
        role, box = port(plan, name)
        assert role == "first_metal"
        assert (box.left + box.right) // 2 == x
        assert box.width == 2 * column.metal_half == 230
        assert box.top == plan.height
    assert [(box.left + box.right) / 2 for _, box in (port(plan, "BL"), port(plan, "BLB"))] == [1165, 4525]


@pytest.mark.parametrize("name, role", [("VDD", "first_metal"), ("VSS", "first_metal"), ("SAE", "first_metal"),
                                        ("OUT", "second_metal"), ("OUTB", "second_metal")])
def test_ports_on_metal(plan, name, role):
    found, box = port(plan, name)
    assert found == role
    if name in ("VDD", "VSS", "SAE"):
        assert (box.left, box.right) == (0, plan.width)


def test_rails_near_the_edges(plan):
    _, vss = port(plan, "VSS")
    _, vdd = port(plan, "VDD")
    assert (vss.bottom, vss.top) == (sense_amp.VSS_BOTTOM, 375)
    assert min(box.bottom for role, box in plan.shapes if role == "second_metal") >= sense_amp.LOWEST_WIRE
    rails = [box for role, box in plan.shapes if role == "first_metal" and box.width == plan.width]
    assert max(rails, key=lambda box: box.top) == vdd
    assert plan.height - vdd.top < 1000


def test_rings_and_well_keep_half_spacings_from_the_edges(plan):
    assert (plan.well.left, plan.well.right) == (0, plan.width)
    assert plan.well.bottom >= RULE["nwell.2a"] // 2
    assert plan.height - plan.well.top >= RULE["nwell.2a"] // 2
    for ring in (plan.ptap_ring, plan.ntap_ring):
        taps = [box for role, box in ring.shapes if role == ring.tap]
        assert min(box.bottom for box in taps) >= RULE["diff/tap.3"] // 2
        assert min(box.left for box in taps) >= RULE["diff/tap.3"] // 2
        assert plan.width - max(box.right for box in taps) >= RULE["diff/tap.3"] // 2
    assert plan.ptap_ring.outline.top + RULE["diff/tap.11"] <= plan.well.bottom


def test_each_ring_holds_the_devices_of_its_type(plan):
    def inside(box, ring):
        opening = ring.opening
        return (opening.left <= box.left and box.right <= opening.right
                and opening.bottom <= box.bottom and box.top <= opening.top)

    nmos = plan.tails + plan.inputs + plan.latch_n
    pmos = plan.latch_p + tuple(plan.resets.values())
    assert all(inside(part.device.diffusion, plan.ptap_ring) for part in nmos)
    assert all(inside(part.device.diffusion, plan.ntap_ring) for part in pmos)
    assert plan.ptap_ring.tap == "ptap" and plan.ntap_ring.tap == "ntap"
    assert sorted(plan.resets) == ["OUT", "OUTB", "X", "Y"]


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def test_input_pair_in_common_centroid(plan):
    left, middle, right = plan.inputs
    a, b = fingers((left, right)), fingers((middle,))
    assert len(a) == len(b) == sense_amp.FINGERS
    assert centroid(a) == centroid(b) == plan.width / 2
    assert left.nets == right.nets == ("TAIL", "X", "TAIL")
    assert middle.nets == ("TAIL", "Y", "TAIL", "Y", "TAIL")


def test_latch_pairs_in_common_centroid(plan):
    left, middle, right = plan.latch_n
    a, b = fingers((left, right)), fingers((middle,))
    assert len(a) == len(b) == sense_amp.FINGERS
    assert centroid(a) == centroid(b) == plan.width / 2
    assert left.nets == ("OUT", "X", "OUT") and middle.nets == ("OUTB", "Y", "OUTB", "Y", "OUTB")
    a, b = fingers(plan.latch_p, "A"), fingers(plan.latch_p, "B")
    assert len(a) == len(b) == sense_amp.FINGERS
    assert centroid(a) == centroid(b) == plan.width / 2


def test_x_and_y_straps_stand_over_each_other(plan):
    for lower, upper in zip(plan.inputs, plan.latch_n):
        assert [strap.x for strap in lower.device.straps] == [strap.x for strap in upper.device.straps]


def test_pmos_drains_are_alike(plan):
    # each PMOS segment ends on a drain at either side, one of each net
    for part in plan.latch_p:
        assert sorted((part.nets[0], part.nets[-1])) == ["OUT", "OUTB"] and part.nets[1] == "VDD"


def test_one_input_device_widened(table):
    # the sizes table moves one input device alone, as the fault sa_input_4x does
    plain = sense_amp.plan(sky130, table)
    width = 4 * table["sense_amp"]["input_blb_width"]
    wide = sense_amp.plan(sky130, changed(table, input_blb_width=width))
    heights = [part.device.diffusion.height for part in wide.inputs]
    assert heights == [4 * plain.inputs[0].device.diffusion.height, plain.inputs[1].device.diffusion.height,
                       4 * plain.inputs[2].device.diffusion.height]
    assert wide.width == plain.width


# ----------------------------------------------------------------------------
# Room for the level above
# ----------------------------------------------------------------------------

def test_pins_have_room_for_a_via2_pad(plan):
    for name in ("OUT", "OUTB"):
        _, pin = port(plan, name)
        x, y = (pin.left + pin.right) // 2, (pin.bottom + pin.top) // 2
        width, height = sense_amp.PIN_PAD
        zone = Box(x - width // 2 - 140, y - height // 2 - 140, x + width // 2 + 140, y + height // 2 + 140)
        others = [box for role, box in plan.shapes if role == "second_metal" and sense_amp.overlaps(box, zone)
                  and not sense_amp.contains(box, pin)]
        assert not others, name


def test_rails_are_clear_at_the_supply_stacks(plan):
    for name, x in sense_amp.STACK_X.items():
        _, rail = port(plan, name)
        zone = Box(x - 300, rail.bottom - 140, x + 300, rail.top + 140)
        assert not [box for role, box in plan.shapes if role == "second_metal" and sense_amp.overlaps(box, zone)]
        assert not [box for role, box in plan.shapes if role == "first_metal" and sense_amp.overlaps(box, zone)
                    and not (rail.bottom <= box.bottom and box.top <= rail.top)]


@pytest.mark.parametrize("name, role, dx, dy", [
    ("OUT", "second_metal", 0, 280), ("OUTB", "second_metal", 300, 0),
    ("VSS", "second_metal", 6470, 0), ("VDD", "first_metal", 5210 + 290, 0),
])
def test_metal_in_the_way_is_refused(plan, name, role, dx, dy):
    _, box = port(plan, name)
    if name in ("OUT", "OUTB"):
        x, y = (box.left + box.right) // 2 + dx, (box.bottom + box.top) // 2 + dy
    else:
        x, y = dx, (box.bottom + box.top) // 2 + 200
    shapes = list(plan.shapes) + [(role, Box(x - 70, y - 70, x + 70, y + 70))]
    with pytest.raises(LayoutError, match="lies"):
        sense_amp.keep_clear(sky130, shapes, plan.ports)


def test_metal_just_clear_passes(plan):
    _, box = port(plan, "VSS")
    x = sense_amp.STACK_X["VSS"] + 300 + 70
    shapes = list(plan.shapes) + [("second_metal", Box(x - 70, box.bottom, x + 70, box.top))]
    sense_amp.keep_clear(sky130, shapes, plan.ports)


# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    ({"tail_width": 24005}, "does not split"),
    ({"latch_n_width": 16010}, "does not split"),
    ({"latch_p_width": 2000}, "contact slots"),
])
def test_sizes_refused(table, values, message):
    with pytest.raises(LayoutError, match=message):
        sense_amp.plan(sky130, changed(table, **values))


def test_missing_size_refused(table):
    copied = copy.deepcopy(table)
    del copied["sense_amp"]["reset_inner_length"]
    with pytest.raises(LayoutError, match="lacks reset_inner_length"):
        sense_amp.plan(sky130, copied)


# ----------------------------------------------------------------------------
# Built cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory, table):
    folder = tmp_path_factory.mktemp("sense_amp")
    layout.build(sense_amp.layout(sky130, table), sky130, folder)
    return folder


def test_rings_pass_the_guard_ring_check(built):
    assert guard_ring.run(["sense_amp"], built / "gds", layers.kit_layers("sky130")) == \
        (["guard_ring: 1 cell clean"], 0)


def test_extracted_devices(built):
    text = extracted(built / "mag", "sense_amp", built)
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if line[:1] not in "Xx" or len(words) < 6:
            continue
        drain, gate, source, body, model = words[1:6]
        kind = "nfet" if model == sky130.DEVICES["nfet"] else "pfet"
        found[kind, gate, tuple(sorted((drain, source))), body] += 1

    # fingers of each device, with the probe names X, Y and TAIL
    assert found == {
        ("nfet", "SAE", ("TAIL", "VSS"), "VSS"): 2,
        ("nfet", "BLB", ("TAIL", "X"), "VSS"): 4,
        ("nfet", "BL", ("TAIL", "Y"), "VSS"): 4,
        ("nfet", "OUTB", ("OUT", "X"), "VSS"): 4,
        ("nfet", "OUT", ("OUTB", "Y"), "VSS"): 4,
        ("pfet", "OUTB", ("OUT", "VDD"), "VDD"): 4,
        ("pfet", "OUT", ("OUTB", "VDD"), "VDD"): 4,
        ("pfet", "SAE", ("OUT", "VDD"), "VDD"): 1,
        ("pfet", "SAE", ("OUTB", "VDD"), "VDD"): 1,
        ("pfet", "SAE", ("VDD", "X"), "VDD"): 1,
        ("pfet", "SAE", ("VDD", "Y"), "VDD"): 1,
    }, text
