# ----------------------------------------------------------------------------
# test_measure_write.py : write trip point from a falling bitline sweep
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from yertime.measure import MeasureError
from yertime.measure.table import read_traces
from yertime.measure.write import write_trip

CASES     = Path(__file__).parent / "cases" / "measure"
VDD       = 1.8
BITLINE   = numpy.linspace(VDD, 0.0, 181)
TOLERANCE = 0.001


def flip(trip, width=0.02):
    q = VDD / 2 * (1 + numpy.tanh((BITLINE - trip) / width))
    return q, VDD - q


@pytest.mark.parametrize("trip", [0.40, 0.4037, 1.2])
def test_flip(trip):
    assert write_trip(BITLINE, *flip(trip), VDD) == pytest.approx(
        trip, abs=TOLERANCE)


@pytest.mark.parametrize("node, point, value, passes", [
    ("q",   0, 0.81, True), ("q",   0, 0.79, False),
    ("qb",  0, 0.19, True), ("qb",  0, 0.21, False),
    ("q",  -1, 0.19, True), ("q",  -1, 0.21, False),
    ("qb", -1, 0.81, True), ("qb", -1, 0.79, False),
])
def test_state_thresholds(node, point, value, passes):
    q, qb = flip(0.40)
    {"q": q, "qb": qb}[node][point] = value * VDD
    if passes:
        assert write_trip(BITLINE, q, qb, VDD) == pytest.approx(
            0.40, abs=TOLERANCE)
    else:
        with pytest.raises(MeasureError, match="point has q ="):
            write_trip(BITLINE, q, qb, VDD)


def test_metastable_start():
    q, qb = flip(0.40)
    q[0] = qb[0] = 0.47 * VDD
    with pytest.raises(MeasureError, match="first point"):
        write_trip(BITLINE, q, qb, VDD)


def test_never_flips():
    q, qb = flip(-1.0)
    with pytest.raises(MeasureError, match="last point"):
        write_trip(BITLINE, q, qb, VDD)


def test_rising_bitline():
    q, qb = flip(0.40)
    with pytest.raises(MeasureError, match="not strictly descending"):
        write_trip(BITLINE[::-1], q, qb, VDD)


def test_repeated_bitline_point():
    q, qb = flip(0.40)
    bitline = BITLINE.copy()
    bitline[100] = bitline[99]
    with pytest.raises(MeasureError, match="not strictly descending"):
        write_trip(bitline, q, qb, VDD)


WRITE_TRACES = ("v-sweep", "v(xdut.q)", "v(xdut.qb)")


def trip_from_file(folder):
    traces = read_traces(CASES / folder / "write_margin.txt", WRITE_TRACES)
    return write_trip(*traces.values(), VDD)


def test_bench_file():
    assert trip_from_file("good") == pytest.approx(0.55, abs=TOLERANCE)


# sf_cold at 1.62 V from a sign-off run, 682.155 mV
def test_sign_off_file():
    traces = read_traces(CASES / "sf_cold" / "write_margin.txt", WRITE_TRACES)
    assert write_trip(*traces.values(), 1.62) == pytest.approx(
        0.682155, abs=1e-6)


@pytest.mark.parametrize("folder, reason", [
    ("truncated", "truncated"),
    ("garbled",   "not a finite number"),
    ("stopped",   "bitline sweep spans"),
])
def test_broken_file(folder, reason):
    with pytest.raises(MeasureError, match=reason):
        trip_from_file(folder)


@pytest.mark.parametrize("start, end, passes", [
    (VDD * (1 + 0.9e-6), 0.0, True), (VDD * (1 - 0.9e-6), 0.0, True),
    (VDD * (1 + 1.1e-6), 0.0, False), (VDD * (1 - 1.1e-6), 0.0, False),
    (VDD, VDD * 0.9e-6, True), (VDD, -VDD * 0.9e-6, True),
    (VDD, VDD * 1.1e-6, False), (VDD, -VDD * 1.1e-6, False),
])
def test_sweep_ends(start, end, passes):
    bitline = numpy.linspace(start, end, 181)
    q, qb = flip(0.5)
    if passes:
        assert write_trip(bitline, q, qb, VDD) == pytest.approx(0.5, abs=TOLERANCE)
    else:
        with pytest.raises(MeasureError, match="bitline sweep spans"):
            write_trip(bitline, q, qb, VDD)


def test_wrong_supply_fails():
    # a sweep from 1.8 V read as a 1.62 V run
    with pytest.raises(MeasureError, match="expected VDD = 1.62 V"):
        write_trip(BITLINE, *flip(0.5), 1.62)
