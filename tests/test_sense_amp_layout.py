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


def widened(table, **values):
    changed = copy.deepcopy(table)
    changed["sense_amp"].update(values)
    return changed


def port(plan, name):
    return next((role, box) for port_name, role, box, _ in plan.ports if port_name == name)


def centroid(boxes):
    return sum(box.left + box.right for box in boxes) / (2 * len(boxes))


def fingers_of(placed, name):
    return [placed.fingers[index] for bar in placed.gates if bar.name == name for index in bar.fingers]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_cell_spans_two_columns(table, plan):
    column = bitcell.plan(sky130, table)
    assert plan.width == 2 * column.width
    assert plan.outline == Box(0, 0, plan.width, plan.height)
    assert all(0 <= box.left and box.right <= plan.width and 0 <= box.bottom and box.top <= plan.height
               for _, box in plan.shapes)


def test_bitlines_enter_at_the_bitline_positions_of_the_first_column(table, plan):
    column = bitcell.plan(sky130, table)
    for name, x in (("BL", column.access_centre), ("BLB", column.width - column.access_centre)):
        role, box = port(plan, name)
        assert role == "first_metal"
        assert (box.left + box.right) // 2 == x
        assert box.width == 2 * column.metal_half
        assert box.top == plan.height


@pytest.mark.parametrize("name, role", [("VDD", "first_metal"), ("VSS", "first_metal"), ("SAE", "first_metal"),
                                        ("OUT", "second_metal"), ("OUTB", "second_metal")])
def test_ports_on_metal(plan, name, role):
    found, box = port(plan, name)
    assert found == role
    if name in ("VDD", "VSS", "SAE"):
        assert (box.left, box.right) == (0, plan.width)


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

    assert all(inside(placed.diffusion, plan.ptap_ring) for placed in (plan.latch_n, plan.tail))
    assert all(inside(placed.diffusion, plan.ntap_ring) for placed in (plan.latch_p, plan.balance) + plan.inputs)
    assert plan.ptap_ring.tap == "ptap" and plan.ntap_ring.tap == "ntap"


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def test_latch_pairs_share_one_centroid(plan):
    for pair in (plan.latch_n, plan.latch_p):
        a, b = fingers_of(pair, "A"), fingers_of(pair, "B")
        assert len(a) == len(b) == sense_amp.FINGERS
        assert centroid(a) == centroid(b)
        assert len(pair.dummy_gates) == 2


def test_input_pair_is_a_bb_a_with_broken_diffusion(plan):
    left, middle, right = plan.inputs
    a = fingers_of(left, "A") + fingers_of(right, "A")
    b = fingers_of(middle, "B")
    assert len(a) == len(b) == sense_amp.FINGERS
    assert centroid(a) == centroid(b)
    assert a[0].right < min(box.left for box in b) and max(box.right for box in b) < a[1].left
    gaps = [second.diffusion.left - first.diffusion.right for first, second in zip(plan.inputs, plan.inputs[1:])]
    assert min(gaps) >= RULE["diff/tap.3"]
    assert [len(part.dummy_gates) for part in plan.inputs] == [1, 0, 1]


def test_one_input_device_widened(table):
    # the sizes table moves one input device alone, as the fault sa_input_4x does
    plain = sense_amp.plan(sky130, table)
    wide = sense_amp.plan(sky130, widened(table, input_a_width=4 * table["sense_amp"]["input_a_width"]))
    heights = [part.diffusion.height for part in wide.inputs]
    assert heights == [4 * plain.inputs[0].diffusion.height, plain.inputs[1].diffusion.height,
                       4 * plain.inputs[2].diffusion.height]
    assert wide.width == plain.width


def test_width_that_does_not_split_into_fingers_is_refused(table):
    with pytest.raises(LayoutError, match="does not split"):
        sense_amp.plan(sky130, widened(table, tail_width=3005))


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

    # active fingers, then the dummies whose gate, source and drain are one net
    assert found == {
        ("nfet", "SAE", ("TAIL", "VSS"), "VSS"): 2,
        ("nfet", "OUTB", ("OUT", "TAIL"), "VSS"): 2,
        ("nfet", "OUT", ("OUTB", "TAIL"), "VSS"): 2,
        ("pfet", "OUTB", ("OUT", "VDD"), "VDD"): 2,
        ("pfet", "OUT", ("OUTB", "VDD"), "VDD"): 2,
        ("pfet", "SAE", ("BL", "OUT"), "VDD"): 2,
        ("pfet", "SAE", ("BLB", "OUTB"), "VDD"): 2,
        ("nfet", "OUT", ("OUT", "OUT"), "VSS"): 2,
        ("pfet", "OUTB", ("OUTB", "OUTB"), "VDD"): 3,
        ("pfet", "BL", ("BL", "BL"), "VDD"): 2,
    }, text
