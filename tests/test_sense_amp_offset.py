# ----------------------------------------------------------------------------
# test_sense_amp_offset.py : flip point of the sense-amp bisection record
# ----------------------------------------------------------------------------

import random
from pathlib import Path

import numpy
import pytest

from yertime.measure import MeasureError, offset
from yertime.measure.__main__ import main

CASES  = Path(__file__).parent / "cases" / "sense_amp"
VDD    = 1.8
CENTRE = 0.125e-3
HALF   = 0.512
HEADER = "kind split_mv out_start outb_start out_end outb_end"


def record(flip, vdd=VDD, halvings=12):
    """Rows of the bench's search, with an ideal latch that flips at flip, V."""
    rows = []

    def run(kind, split):
        high = split > flip
        rows.append([kind, 1000 * split, vdd, vdd, vdd if high else 0.0, 0.0 if high else vdd])
        return high

    low, high = CENTRE - HALF, CENTRE + HALF
    run(offset.RANGE_END, high)
    run(offset.RANGE_END, low)
    for _ in range(halvings):
        probe = (low + high) / 2
        if run(offset.SEARCH, probe):
            high = probe
        else:
            low = probe
    middle = (low + high) / 2
    run(offset.CONFIRM, middle + offset.CONFIRM_STEP)
    run(offset.CONFIRM, middle - offset.CONFIRM_STEP)
    return rows


def measure(rows, vdd=VDD):
    kind, split, out_start, outb_start, out_end, outb_end = numpy.array(rows, dtype=float).T
    return offset.flip_point(kind, split / 1000, out_start, outb_start, out_end, outb_end, vdd)


def write(folder, rows, end="\n"):
    lines = [HEADER] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "sa_offset.txt").write_text("\n".join(lines) + end)


# ----------------------------------------------------------------------------
# Flip point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [7.3e-3, -7.3e-3, 0.0, 151.2e-3, -151.2e-3])
def test_flip_of_either_sign(flip):
    assert measure(record(flip)) == pytest.approx(flip, abs=offset.RESOLUTION / 2)


def test_flip_just_inside_the_range():
    top = CENTRE + HALF
    assert measure(record(top - 0.1e-3)) == pytest.approx(top - 0.1e-3, abs=offset.RESOLUTION / 2)
    bottom = CENTRE - HALF
    assert measure(record(bottom + 0.1e-3)) == pytest.approx(bottom + 0.1e-3, abs=offset.RESOLUTION / 2)


@pytest.mark.parametrize("flip, side", [(CENTRE + HALF + 0.1e-3, "above"), (CENTRE - HALF - 0.1e-3, "below")])
def test_flip_just_outside_the_range(flip, side):
    with pytest.raises(MeasureError, match=f"both ends of the search range.*lies {side} it"):
        measure(record(flip))


def test_decision_that_never_flips():
    rows = record(0.0)
    for row in rows:
        row[4:] = [VDD, 0.0]
    with pytest.raises(MeasureError, match="OUT is high at both ends"):
        measure(rows)


def test_swapped_outputs():
    rows = record(3e-3)
    for row in rows:
        row[4], row[5] = row[5], row[4]
    with pytest.raises(MeasureError, match="swapped"):
        measure(rows)


def test_rows_in_any_order():
    rows = record(-4.6e-3)
    expected = measure(rows)
    for seed in range(3):
        shuffled = rows[:]
        random.Random(seed).shuffle(shuffled)
        assert measure(shuffled) == expected
    assert measure(rows[::-1]) == expected


def test_decision_not_monotonic():
    rows = record(10e-3)
    search = [row for row in rows if row[0] == offset.SEARCH and row[1] > 20]
    search[0][4:] = [0.0, VDD]
    with pytest.raises(MeasureError, match="not monotonic"):
        measure(rows)


@pytest.mark.parametrize("halvings, passes", [(12, True), (11, True), (10, False)])
def test_bracket_width(halvings, passes):
    # 1024 mV halved 11 times leaves 0.5 mV, halved 10 times 1 mV
    rows = record(5.3e-3, halvings=halvings)
    if passes:
        assert measure(rows) == pytest.approx(5.3e-3, abs=offset.RESOLUTION / 2)
    else:
        with pytest.raises(MeasureError, match="cut short"):
            measure(rows)


def test_search_row_outside_the_range():
    rows = record(1e-3)
    split = CENTRE + HALF + 1e-3
    rows[5][1:] = [1000 * split, VDD, VDD, VDD, 0.0]
    with pytest.raises(MeasureError, match="outside the range"):
        measure(rows)


# ----------------------------------------------------------------------------
# Held states and confirmation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column, level, passes", [
    (4, 0.81, True), (4, 0.79, False),
    (5, 0.19, True), (5, 0.21, False),
])
def test_resolved_thresholds(column, level, passes):
    rows = record(2e-3)
    row = next(row for row in rows if row[4] > row[5])
    row[column] = level * VDD
    if passes:
        measure(rows)
    else:
        with pytest.raises(MeasureError, match="did not resolve"):
            measure(rows)


def test_metastable_end():
    rows = record(2e-3)
    rows[-3][4:] = [0.47 * VDD, 0.47 * VDD]
    with pytest.raises(MeasureError, match="did not resolve"):
        measure(rows)


@pytest.mark.parametrize("column, drift, passes", [
    (2, 0.049, True), (2, 0.051, False), (2, -0.051, False),
    (3, 0.049, True), (3, 0.051, False), (3, -0.051, False),
])
def test_start_at_vdd(column, drift, passes):
    rows = record(2e-3)
    rows[4][column] -= drift * VDD
    if passes:
        measure(rows)
    else:
        with pytest.raises(MeasureError, match="before SAE"):
            measure(rows)


def test_start_that_follows_the_bitlines():
    # outputs passed from the bitlines, as the latch behind isolation devices did
    rows = record(2e-3)
    for row in rows:
        row[2:4] = offset.bitline_levels(row[1] / 1000, VDD)
    with pytest.raises(MeasureError, match="expected both at VDD"):
        measure(rows)


def test_start_at_the_metastable_point():
    rows = record(2e-3)
    rows[0][2:4] = [0.5 * VDD, 0.5 * VDD]
    with pytest.raises(MeasureError, match="before SAE"):
        measure(rows)


def test_confirmation_that_fails():
    rows = record(2e-3)
    rows[-2][4:] = [0.0, VDD]
    with pytest.raises(MeasureError, match="expected high"):
        measure(rows)


def test_confirmation_off_the_flip():
    rows = record(2e-3)
    rows[-1][1] += 0.5
    with pytest.raises(MeasureError, match="one confirming row"):
        measure(rows)


@pytest.mark.parametrize("kind", [3, 0.5, -1])
def test_unknown_row_kind(kind):
    rows = record(2e-3)
    rows[3][0] = kind
    with pytest.raises(MeasureError, match="row kinds"):
        measure(rows)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def post(monkeypatch, capsys, command, folder, vdd="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = main([command])
    output = capsys.readouterr()
    return status, output.out, output.err


# sa_offset at tt, mismatch sample 1 of the sign-off configuration, extracted
def test_recorded_run(monkeypatch, capsys):
    status, out, err = post(monkeypatch, capsys, "sa_offset", CASES / "good")
    assert (status, err) == (0, "")
    name, value = out.strip().split(" = ")
    assert name == "offset_mv" and float(value) == pytest.approx(-16.25, abs=1e-4)


def test_written_record(monkeypatch, capsys, tmp_path):
    write(tmp_path, record(-9.4e-3))
    status, out, err = post(monkeypatch, capsys, "sa_offset", tmp_path)
    assert (status, err) == (0, "")
    assert float(out.split(" = ")[1]) == pytest.approx(-9.4, abs=0.25)


@pytest.mark.parametrize("case, message", [
    ("cut", "confirming rows"),
    ("unterminated", "file truncated"),
    ("garbled", "not a finite number"),
    ("missing", "cannot read"),
])
def test_broken_record_prints_nothing(monkeypatch, capsys, tmp_path, case, message):
    rows = record(4e-3)
    if case == "cut":
        write(tmp_path, rows[:-2])
    elif case == "unterminated":
        write(tmp_path, rows, end="")
    elif case == "garbled":
        write(tmp_path, rows)
        path = tmp_path / "sa_offset.txt"
        path.write_text(path.read_text().replace("1.8 ", "1.8x ", 1))
    status, out, err = post(monkeypatch, capsys, "sa_offset", tmp_path)
    assert (status, out) == (1, "")
    assert message in err
