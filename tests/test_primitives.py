# ----------------------------------------------------------------------------
# test_primitives.py : guard ring, matched pair and current mirror
# ----------------------------------------------------------------------------

import copy
import os
from pathlib import Path

import pytest

from test_device import touching
from test_layout import extracted
from yertime import layout, xschem
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError
from yertime.primitives import current_mirror, guard_ring, matched_pair

ROOT = Path(__file__).resolve().parents[1]
RULE = sky130.RULES


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


def resized(table, cell, **values):
    changed = copy.deepcopy(table)
    changed[cell].update(values)
    return changed


def inside(box, frame):
    return frame.left < box.right and box.left < frame.right and frame.bottom < box.top and box.bottom < frame.top


def centroid(boxes):
    return sum(box.left + box.right for box in boxes) / (2 * len(boxes))


def devices(text, model):
    return [line.split()[1:5] for line in text.splitlines() if line[:1] in "Xx" and model in line]


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_ring_is_closed_and_clear_of_the_opening(tap):
    opening = Box(0, 0, 3000, 1200)
    ring = guard_ring.plan(sky130, opening, tap)
    taps = [box for role, box in ring.shapes if role == tap]
    for frame in (taps, list(ring.local), list(ring.metal)):
        assert len(frame) == 4
        assert all(sum(touching(box, other) for other in frame if other is not box) == 2 for box in frame)
    drawn = [box for role, box in ring.shapes if role != "nwell"]
    assert not any(inside(box, opening) for box in drawn)
    contacts = [box for role, box in ring.shapes if role == f"{tap}_contact"]
    for side in taps:
        assert any(side.left <= box.left and box.right <= side.right
                   and side.bottom <= box.bottom and box.top <= side.top for box in contacts)


def test_well_ring_covers_its_opening():
    opening = Box(0, 0, 2000, 2000)
    ring = guard_ring.plan(sky130, opening, "ntap")
    outer = max((box for role, box in ring.shapes if role == "ntap"), key=lambda box: box.height)
    assert ring.well.left <= opening.left and ring.well.right >= opening.right
    assert ring.well.top - outer.top >= RULE["diff/tap.10"]
    assert guard_ring.plan(sky130, opening, "ptap").well is None


def test_ring_paints_and_gives_its_outline():
    cell = Cell("probe")
    outline = guard_ring.guard_ring(cell, sky130, Box(1000, 1000, 3000, 2500))
    assert outline == guard_ring.plan(sky130, Box(1000, 1000, 3000, 2500)).outline
    assert outline.left < 1000 and outline.top > 2500 and cell.paints


@pytest.mark.parametrize("opening, tap, message", [
    (Box(0, 0, 300, 2000), "ptap", "holds no contact"),
    (Box(0, 0, 2000, 2000), "psub", "none of ptap, ntap"),
])
def test_ring_refusals(opening, tap, message):
    with pytest.raises(LayoutError, match=message):
        guard_ring.plan(sky130, opening, tap)


def test_ring_cell_reads_its_opening(table):
    plan = guard_ring.cell_plan(sky130, resized(table, "guard_ring", inner_width=3500, inner_height=1500))
    assert (plan.ring.opening.width, plan.ring.opening.height) == (3500, 1500)
    assert (plan.outline.left, plan.outline.bottom) == (0, 0)


# ----------------------------------------------------------------------------
# Matched pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, order, nets", [
    (2, "ABBA", "DA S DB S DA"),
    (4, "ABBAABBA", "DA S DB S DA S DB S DA"),
])
def test_pair_order_and_diffusions(fingers, order, nets):
    assert matched_pair.finger_order(fingers) == order
    assert matched_pair.strap_nets(order) == nets.split()


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_pair_refuses_odd_fingers(fingers):
    with pytest.raises(LayoutError, match="even finger count"):
        matched_pair.finger_order(fingers)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_shares_one_centroid(table, fingers):
    plan = matched_pair.plan(sky130, resized(table, "matched_pair", fingers=fingers, finger_width=1500))
    pair = plan.device
    a, b = pair.gate("A", "top"), pair.gate("B", "bottom")
    assert len(a.fingers) == len(b.fingers) == fingers
    assert centroid([pair.fingers[i] for i in a.fingers]) == centroid([pair.fingers[i] for i in b.fingers])
    assert [bar.fingers for bar in pair.dummy_gates] == [(0,), (len(pair.fingers) - 1,)]


def test_pair_follows_the_sizes_table(table):
    plan = matched_pair.plan(sky130, resized(table, "matched_pair", finger_width=1200, length=300))
    assert plan.device.diffusion.height == 1200
    assert {finger.width for finger in plan.device.fingers} == {300}
    assert plan.nets == ("DA", "DA", "S", "DB", "S", "DA", "DA")


def test_pair_dummies_are_shorted_on_the_drain(tmp_path, table):
    cell = matched_pair.layout(sky130, table)
    assert cell.port_names() == list(matched_pair.PORTS)
    layout.build(cell, sky130, tmp_path)
    found = devices(extracted(tmp_path / "mag", "matched_pair", tmp_path), sky130.DEVICES["nfet"])
    fingers = table["matched_pair"]["fingers"]
    shorted = [terminals for terminals in found if len(set(terminals[:3])) == 1]
    assert len(found) == 2 * fingers + 2 and len(shorted) == 2
    assert all(terminals == ["DA", "DA", "DA", "VSS"] for terminals in shorted)
    assert sorted(tuple(sorted((d, s))) + (g,) for d, g, s, _ in found if [d, g, s] != ["DA"] * 3) == \
        sorted([("DA", "S", "GA")] * fingers + [("DB", "S", "GB")] * fingers)


# ----------------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------------

def test_mirror_order_and_diffusions():
    drains = current_mirror.device_order(2, 8)
    assert drains == ("IOUT",) * 4 + ("IREF",) * 2 + ("IOUT",) * 4
    assert current_mirror.strap_nets(drains) == "VSS IOUT VSS IOUT VSS IREF VSS IOUT VSS IOUT VSS".split()


@pytest.mark.parametrize("reference, output", [(1, 8), (2, 6), (3, 12), (2, 2)])
def test_mirror_refuses_uneven_counts(reference, output):
    with pytest.raises(LayoutError, match="centred order"):
        current_mirror.device_order(reference, output)


@pytest.mark.parametrize("reference, output", [(2, 8), (4, 8), (2, 12)])
def test_mirror_shares_one_centroid(table, reference, output):
    plan = current_mirror.plan(sky130, resized(table, "current_mirror", reference_fingers=reference,
                                               output_fingers=output))
    straps = plan.device.straps
    drains = {net: [box for box, left, right in zip(plan.device.fingers, plan.nets, plan.nets[1:])
                    if net in (left, right)] for net in ("IREF", "IOUT")}
    assert (len(drains["IREF"]), len(drains["IOUT"])) == (reference, output)
    assert centroid(drains["IREF"]) == centroid(drains["IOUT"])
    assert len(straps) == reference + output + 3


@pytest.mark.parametrize("reference", [2, 4])
def test_every_reference_drain_meets_the_gate(table, reference):
    plan = current_mirror.plan(sky130, resized(table, "current_mirror", reference_fingers=reference))
    gate = plan.device.gate("G", "top").metal
    drains = [strap.metal for strap, net in zip(plan.device.straps, plan.nets) if net == "IREF"]
    assert len(drains) == reference // 2 == len(plan.diodes)
    assert all(any(touching(diode, drain) and touching(diode, gate) for diode in plan.diodes) for drain in drains)


def test_mirror_devices_after_extraction(tmp_path, table):
    cell = current_mirror.layout(sky130, table)
    assert cell.port_names() == list(current_mirror.PORTS)
    layout.build(cell, sky130, tmp_path)
    found = devices(extracted(tmp_path / "mag", "current_mirror", tmp_path), sky130.DEVICES["nfet"])
    mirror = table["current_mirror"]
    drains = sorted(d if s == "VSS" else s for d, g, s, b in found if g == "IREF")
    assert drains == ["IOUT"] * mirror["output_fingers"] + ["IREF"] * mirror["reference_fingers"]
    assert [terminals for terminals in found if terminals[1] != "IREF"] == [["VSS"] * 4] * 2
    assert all(b == "VSS" and "VSS" in (d, s) for d, g, s, b in found)


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def resized_netlists(tmp_path_factory, table):
    build = tmp_path_factory.mktemp("build")
    changed = resized(resized(table, "matched_pair", fingers=4, finger_width=1500), "current_mirror",
                      reference_fingers=4, output_fingers=12)
    kit_tcl = build / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", changed))
    os.environ.setdefault("HOME", str(build))
    found = {}
    for name in ("guard_ring", "matched_pair", "current_mirror"):
        out = build / "netlist" / f"{name}.spice"
        xschem.netlist(ROOT / "xschem" / "cells" / f"{name}.sch", "cell", out, build / "xschem" / name, kit_tcl)
        found[name] = out.read_text()
    return found


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def sized(words):
    values = dict(word.split("=") for word in words if "=" in word)
    return float(values["W"]), float(values["L"])


def test_pair_schematic_widths_follow_the_fingers(resized_netlists):
    lines = device_lines(resized_netlists["matched_pair"])
    assert lines["Xdevice_a"][1:5] == ["DA", "GA", "S", "VSS"]
    assert lines["Xdevice_b"][1:5] == ["DB", "GB", "S", "VSS"]
    assert sized(lines["Xdevice_a"]) == sized(lines["Xdevice_b"]) == pytest.approx((6.0, 0.5))


def test_mirror_schematic_widths_follow_the_fingers(resized_netlists):
    lines = device_lines(resized_netlists["current_mirror"])
    assert lines["Xreference"][1:5] == ["IREF", "IREF", "VSS", "VSS"]
    assert lines["Xoutput"][1:5] == ["IOUT", "IREF", "VSS", "VSS"]
    assert sized(lines["Xreference"]) == pytest.approx((4.0, 1.0))
    assert sized(lines["Xoutput"]) == pytest.approx((12.0, 1.0))


def test_ring_schematic_has_a_pin_and_no_device(resized_netlists):
    text = resized_netlists["guard_ring"]
    assert ".subckt guard_ring VSS" in text and not device_lines(text)
