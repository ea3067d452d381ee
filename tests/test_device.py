# ----------------------------------------------------------------------------
# test_device.py : multi-finger device generator
# ----------------------------------------------------------------------------

import re
import subprocess
from collections import Counter

import pytest

from test_layout import extracted
from yertime import layout
from yertime.kits import sky130
from yertime.layout import Cell, LayoutError, device
from yertime.primitives import guard_ring

WIDTH  = sky130.DEVICE_MIN_WIDTH
LENGTH = sky130.DEVICE_MIN_LENGTH
RULE   = sky130.RULES


def touching(one, other):
    return (one.left <= other.right and other.left <= one.right
            and one.bottom <= other.top and other.bottom <= one.top)


def connected(boxes, start, end):
    # boxes of one layer that touch, walked from start
    reached, frontier = {start}, [start]
    while frontier:
        box = frontier.pop()
        for other in boxes:
            if other not in reached and touching(box, other):
                reached.add(other)
                frontier.append(other)
    return end in reached


def enclosed(device_plan):
    # the device in a tap ring of its own body, as every cell places it
    placed, ring = guard_ring.around(sky130, device_plan, {"nfet": "ptap", "pfet": "ntap"}[device_plan.kind])
    cell = Cell("probe_device")
    ring.paint(cell)
    placed.paint(cell)
    return cell


def magic_errors(mag_folder, name):
    script = mag_folder / "drc.tcl"
    script.write_text(f"load {name}\nselect top cell\ndrc euclidean on\ndrc style drc(full)\n"
                      "box grow center 10um\ndrc check\ndrc catchup\n"
                      "foreach {why boxes} [drc listall why] { puts \"ERROR $why\" }\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                          cwd=mag_folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300, check=True)
    return [line for line in done.stdout.splitlines() if line.startswith("ERROR")]


def klayout_errors(gds, name, folder):
    deck = sky130.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = folder / "drc.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                    "-rd", f"topcell={name}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=600, check=True)
    items = report.read_text().partition("<items>")[2]
    return re.findall(r"<category>'?([^<']+?)'?</category>", items)


# ----------------------------------------------------------------------------
# Fingers, straps and gate bars
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", range(1, 9))
def test_fingers_alternate_with_straps(kind, fingers):
    plan = device.plan(sky130, kind, WIDTH, LENGTH, "G" * fingers)
    assert len(plan.fingers) == fingers
    assert len(plan.straps) == fingers + 1
    for strap, finger, following in zip(plan.straps, plan.fingers, plan.straps[1:]):
        assert finger.width == LENGTH
        assert finger.bottom < plan.diffusion.bottom and finger.top > plan.diffusion.top
        assert strap.metal.right < finger.left and finger.right < following.metal.left
        assert following.x - strap.x == LENGTH + 2 * RULE["licon.11"] + RULE["licon.1"]
    assert plan.diffusion.height == WIDTH


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", range(1, 9))
def test_one_bar_joins_every_finger(kind, fingers):
    plan = device.plan(sky130, kind, WIDTH, LENGTH, "G" * fingers, {"G": "top"})
    bar = plan.gate("G", "top")
    assert bar.fingers == tuple(range(fingers))
    assert all(finger.top == bar.poly.top for finger in plan.fingers)
    assert all(finger.bottom == -RULE["poly.8"] for finger in plan.fingers)
    contacts = [box for role, box in plan.shapes if role == "poly_contact"]
    assert contacts and all(bar.poly.left < box.left and box.right < bar.poly.right for box in contacts)
    assert bar.metal is not None and bar.local.bottom > plan.straps[0].local.top


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_bars_at_both_ends(kind):
    plan = device.plan(sky130, kind, WIDTH, LENGTH, "GGG", {"G": "both"})
    top, bottom = plan.gate("G", "top"), plan.gate("G", "bottom")
    assert all(finger.top == top.poly.top and finger.bottom == bottom.poly.bottom for finger in plan.fingers)


def test_well_only_around_p_devices():
    assert device.plan(sky130, "nfet", WIDTH, LENGTH, "GG").well is None
    plan = device.plan(sky130, "pfet", WIDTH, LENGTH, "GG")
    well, diffusion = plan.well, plan.diffusion
    assert well.left <= diffusion.left - RULE["diff/tap.8"] and well.right >= diffusion.right + RULE["diff/tap.8"]
    assert min(well.width, well.height) >= RULE["nwell.1"]
    assert ("nwell", well) in plan.shapes and ("pdiff", diffusion) in plan.shapes


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", [1, 2, 5, 8])
def test_outline_holds_every_shape(kind, fingers):
    plan = device.plan(sky130, kind, WIDTH, LENGTH, "G" * fingers, dummies=(1, 1))
    o = plan.outline
    assert all(o.left <= box.left and box.right <= o.right and o.bottom <= box.bottom and box.top <= o.top
               for _, box in plan.shapes)
    cell = Cell("probe")
    plan.paint(cell)
    assert len(cell.paints) == len(plan.shapes)


# ----------------------------------------------------------------------------
# Dummies, interdigitated gates and tracks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dummies, end", [((1, 1), "bottom"), ((2, 0), "top"), ((0, 3), "bottom")])
def test_dummy_gates_tie_to_the_outer_diffusion(dummies, end):
    plan = device.plan(sky130, "nfet", 1000, 500, "GG", dummies=dummies, dummy_end=end)
    assert len(plan.fingers) == 2 + sum(dummies)
    assert len(plan.dummy_gates) == sum(1 for count in dummies if count)
    local = [box for role, box in plan.shapes if role == "local_interconnect"]
    for bar in plan.dummy_gates:
        assert bar.end == end and bar.metal is None
        outer = plan.straps[0] if bar.fingers[0] == 0 else plan.straps[-1]
        assert connected(local, bar.local, outer.local)
        assert not connected(local, bar.local, plan.straps[len(plan.straps) // 2].local)


def test_interdigitated_gates_keep_apart():
    plan = device.plan(sky130, "nfet", 1000, 500, "ABBA", {"A": "top", "B": "bottom"}, dummies=(1, 1))
    a, b = plan.gate("A", "top"), plan.gate("B", "bottom")
    assert (a.fingers, b.fingers) == ((1, 4), (2, 3))
    for index in b.fingers:
        assert a.poly.bottom - plan.fingers[index].top >= RULE["poly.2"]
    for index in a.fingers:
        assert plan.fingers[index].bottom - b.poly.top >= RULE["poly.2"]
    with pytest.raises(LayoutError, match="no gate bar A at the bottom"):
        plan.gate("A", "bottom")


def test_bars_that_meet_are_refused():
    with pytest.raises(LayoutError, match="too close"):
        device.plan(sky130, "nfet", WIDTH, LENGTH, "GG", {"G": "both"}, dummies=(1, 0))
    with pytest.raises(LayoutError, match="too close"):
        device.plan(sky130, "nfet", WIDTH, LENGTH, "AB", {"A": "top", "B": "top"})


def test_tracks_join_the_named_straps():
    joins = ((0, 1, 5, 6), (2, 4))
    plan = device.plan(sky130, "nfet", 1000, 500, "ABBA", {"A": "top", "B": "bottom"}, dummies=(1, 1), joins=joins)
    vias = [box for role, box in plan.shapes if role == "first_via"]
    assert len(plan.tracks) == 2 and len(vias) == 6
    for track, indices in zip(plan.tracks, joins):
        on_track = [via for via in vias if via.bottom < track.bottom < track.top < via.top]
        assert sorted(plan.straps.index(strap) for strap in plan.straps
                      if any(strap.metal.left <= via.left and via.right <= strap.metal.right for via in on_track)) \
            == sorted(indices)
    local_contacts = [box for role, box in plan.shapes if role == "local_contact"]
    assert not any(touching(via, contact) for via in vias for contact in local_contacts)


def slot_heights(plan):
    # track centres and the heights of the local contacts on the first strap
    strap = plan.straps[0].local
    contacts = sorted((box.bottom + box.top) // 2 for role, box in plan.shapes
                      if role == "local_contact" and strap.left <= box.left and box.right <= strap.right
                      and strap.bottom <= box.bottom and box.top <= strap.top)
    return [(track.bottom + track.top) // 2 for track in plan.tracks], contacts


def test_tracks_in_chosen_slots():
    lowest = device.plan(sky130, "nfet", 3000, 150, "GG", joins=((0, 2),))
    (low,), contacts = slot_heights(lowest)
    slots = sorted([low] + contacts)
    top = device.plan(sky130, "nfet", 3000, 150, "GG", joins=((0, 2),), slots=(-1,))
    assert slot_heights(top)[0] == [slots[-1]]
    assert slot_heights(top)[1] == slots[:-1]
    both = device.plan(sky130, "nfet", 3000, 150, "GG", joins=((0, 2), (1,)), slots=(2, 0))
    assert slot_heights(both)[0] == [slots[2], slots[0]]


# a finger 3 um wide holds 8 contact slots
@pytest.mark.parametrize("slots", [(0, 0), (7, -1), (8, 0), (0, -9), (0,)])
def test_bad_slots_are_refused(slots):
    with pytest.raises(LayoutError, match="slots"):
        device.plan(sky130, "nfet", 3000, 150, "GG", joins=((0, 2), (1,)), slots=slots)


def test_narrow_fingers_refuse_tracks():
    with pytest.raises(LayoutError, match="contact slots"):
        device.plan(sky130, "nfet", WIDTH, LENGTH, "GG", joins=((0, 2),))


def test_moved_shifts_every_box():
    plan = device.plan(sky130, "pfet", WIDTH, LENGTH, "GGG", dummies=(1, 1), joins=())
    moved = plan.moved(1000, -500)
    assert moved.outline == plan.outline.moved(1000, -500)
    assert moved.straps[2].x == plan.straps[2].x + 1000
    assert [box for _, box in moved.shapes] == [box.moved(1000, -500) for _, box in plan.shapes]


# ----------------------------------------------------------------------------
# Sizes that are refused
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_size_of_the_kit_is_drawn(kind):
    plan = device.plan(sky130, kind, WIDTH, LENGTH, "G")
    assert plan.diffusion.height == WIDTH and plan.fingers[0].width == LENGTH


@pytest.mark.parametrize("width, length, message", [
    (WIDTH + 2, LENGTH, "width 422 nm is off the 5 nm grid"),
    (WIDTH, LENGTH + 3, "length 153 nm is off the 5 nm grid"),
    (WIDTH - 5, LENGTH, "width 415 nm is under the least width of sky130, 420 nm"),
    (WIDTH, LENGTH - 5, "length 145 nm is under the least length of sky130, 150 nm"),
    (420.0, LENGTH, "width 420.0 is not a whole number of nm"),
])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_bad_sizes_are_refused(kind, width, length, message):
    with pytest.raises(LayoutError, match=message):
        device.plan(sky130, kind, width, length, "GG")


@pytest.mark.parametrize("order, ends, dummies, message", [
    ("", None, (0, 0), "one letter a finger"),
    ("G2", None, (0, 0), "one letter a finger"),
    ("AB", {"A": "top"}, (0, 0), "gate B ends at None"),
    ("G", {"G": "side"}, (0, 0), "gate G ends at 'side'"),
    ("G", None, (-1, 0), "dummy counts"),
])
def test_bad_requests_are_refused(order, ends, dummies, message):
    with pytest.raises(LayoutError, match=message):
        device.plan(sky130, "nfet", WIDTH, LENGTH, order, ends, dummies)


def test_unknown_kind_is_refused():
    with pytest.raises(LayoutError, match="kind 'nmos'"):
        device.plan(sky130, "nmos", WIDTH, LENGTH)


# ----------------------------------------------------------------------------
# Through Magic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, length, fingers, dummies", [
    ("nfet", WIDTH, LENGTH, 3, (1, 1)),
    ("nfet", 1000, 500, 2, (0, 0)),
    ("pfet", 1000, LENGTH, 4, (0, 2)),
    ("pfet", WIDTH, LENGTH, 1, (0, 0)),
])
def test_extracted_devices(tmp_path, kind, width, length, fingers, dummies):
    plan = device.plan(sky130, kind, width, length, "G" * fingers, dummies=dummies)
    cell = Cell("probe_device")
    plan.paint(cell)
    layout.build(cell, sky130, tmp_path)
    text = extracted(tmp_path / "mag", "probe_device", tmp_path)
    found = [line.split() for line in text.splitlines() if line[:1] in "Xx" and sky130.DEVICES[kind] in line]
    assert len(found) == fingers + sum(dummies), text
    for words in found:
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in words) if value}
        assert float(values["w"]) == pytest.approx(width / 1000), text
        assert float(values["l"]) == pytest.approx(length / 1000), text
    # active gates on one bar, dummy gates tied to a diffusion
    gates = Counter(words[2] for words in found)
    (bar, joined), *others = gates.most_common()
    assert joined == fingers, text
    diffusions = {net for words in found for net in (words[1], words[3])}
    assert bar not in diffusions and all(net in diffusions for net, _ in others), text


@pytest.mark.parametrize("kind, width, length, order, ends, dummies, dummy_end", [
    ("nfet", WIDTH, LENGTH, "G", {"G": "top"}, (0, 0), "bottom"),
    ("nfet", WIDTH, LENGTH, "GGGGG", {"G": "top"}, (1, 1), "bottom"),
    ("pfet", WIDTH, LENGTH, "GGGG", {"G": "both"}, (0, 0), "bottom"),
    ("pfet", 1000, LENGTH, "ABBA", {"A": "top", "B": "bottom"}, (1, 1), "bottom"),
    ("nfet", 2205, 355, "GGG", {"G": "bottom"}, (2, 0), "top"),
])
def test_device_in_a_ring_is_clean_in_magic(tmp_path, kind, width, length, order, ends, dummies, dummy_end):
    plan = device.plan(sky130, kind, width, length, order, ends, dummies, dummy_end)
    layout.build(enclosed(plan), sky130, tmp_path)
    assert magic_errors(tmp_path / "mag", "probe_device") == []


def test_p_device_in_a_well_ring_is_clean_in_klayout(tmp_path):
    plan = device.plan(sky130, "pfet", WIDTH, LENGTH, "GGG", {"G": "bottom"}, (1, 1), dummy_end="top")
    gds = layout.build(enclosed(plan), sky130, tmp_path)
    assert klayout_errors(gds.resolve(), "probe_device", tmp_path) == []
