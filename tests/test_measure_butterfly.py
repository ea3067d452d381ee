# ----------------------------------------------------------------------------
# test_measure_butterfly.py : static noise margin from butterfly curves
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from yertime.measure import MeasureError
from yertime.measure.table import read_traces
from yertime.measure.butterfly import lobes, snm

VDD       = 1.0
FORCED    = numpy.linspace(0.0, VDD, 1001)
TOLERANCE = 0.002

CASES = Path(__file__).parent / "cases" / "measure"


def inverter(switch, width=0.02, low=0.0, high=VDD, forced=FORCED):
    return numpy.interp(forced, [switch - width / 2, switch + width / 2],
                        [high, low])


# curve A: y = 1 for x <= 0.39, y = 0 for x >= 0.41
# curve B: x = 1 for y <= 0.59, x = 0 for y >= 0.61
# D(c) = x_A - x_B on the line x - y = c
# lobe one, -D:
#   c in [ 0.41, 1.00]: x_A = c, x_B = 1                   -> -D = 1 - c
#   c in [-0.61, 0.41]: x_A = 0.39 + 0.02 (c + 0.61) / 1.02
#                       x_B = 1 - (0.41 - c) / 1.02
#                       -D  = 0.61 - (0.4222 - 0.98 c) / 1.02
#   max at c = 0.41: 1 - 0.41 = 0.59, square [0.41, 1.00] x [0.00, 0.59]
# lobe two, D:
#   c in [-1.00, -0.61]: x_A = 1 + c, x_B = 0              -> D = 1 + c
#   c in [-0.61,  0.41]: dD/dc = (0.02 - 1) / 1.02 < 0
#   max at c = -0.61: 1 - 0.61 = 0.39, square [0.00, 0.39] x [0.61, 1.00]
# switches 0.30 and 0.70: 1 - 0.31 = 0.69 and 0.30 - 0.01 = 0.29
# switches 0.50 and 0.50: 0.49 and 0.49
@pytest.mark.parametrize("switch_a, switch_b, lobe_one, lobe_two", [
    (0.4, 0.6, 0.59, 0.39),
    (0.6, 0.4, 0.39, 0.59),
    (0.3, 0.7, 0.69, 0.29),
    (0.7, 0.3, 0.29, 0.69),
    (0.5, 0.5, 0.49, 0.49),
])
def test_hand_case(switch_a, switch_b, lobe_one, lobe_two):
    response_a, response_b = inverter(switch_a), inverter(switch_b)
    measured = lobes(FORCED, response_a, response_b, VDD)
    assert measured == pytest.approx((lobe_one, lobe_two), abs=TOLERANCE)
    assert snm(FORCED, response_a, response_b, VDD) == pytest.approx(
        min(lobe_one, lobe_two), abs=TOLERANCE)


def test_coarse_sweep():
    forced = numpy.linspace(0.0, VDD, 101)
    response_a = inverter(0.4, forced=forced)
    response_b = inverter(0.6, forced=forced)
    assert lobes(forced, response_a, response_b, VDD) == pytest.approx(
        (0.59, 0.39), abs=TOLERANCE)


def rotated_lobes(x_a, y_a, x_b, y_b):
    # axes turned by 45 degrees
    root = math.sqrt(2)
    u_a, v_a = (x_a - y_a) / root, (x_a + y_a) / root
    u_b, v_b = (x_b - y_b) / root, (x_b + y_b) / root
    order_a, order_b = numpy.argsort(u_a), numpy.argsort(u_b)
    u = numpy.linspace(max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max()),
                       100001)
    gap = (numpy.interp(u, u_b[order_b], v_b[order_b])
           - numpy.interp(u, u_a[order_a], v_a[order_a]))
    # diagonal = vertical gap, side = diagonal / sqrt(2)
    return gap.max() / root, (-gap).max() / root


def test_rotated_axes_agree():
    vdd = 1.8

    def read_inverter(x, low, switch, width):
        return low + (vdd - low) * (1 - numpy.tanh((x - switch) / width)) / 2

    curve_a = dict(low=0.15, switch=0.80, width=0.08)
    curve_b = dict(low=0.10, switch=0.95, width=0.10)

    # 10 mV sweep as a bench writes it
    forced = numpy.linspace(0.0, vdd, 181)
    measured = lobes(forced, read_inverter(forced, **curve_a),
                     read_inverter(forced, **curve_b), vdd)

    # dense analytic curves
    dense = numpy.linspace(0.0, vdd, 20001)
    expected = rotated_lobes(dense, read_inverter(dense, **curve_a),
                             read_inverter(dense, **curve_b), dense)
    assert measured == pytest.approx(expected, abs=TOLERANCE)
    assert expected[0] - expected[1] > 0.05


# curve A: y = 1 for x <= 0.39, 0.15 for x >= 0.41
# curve B: x = 1 for y <= 0.07, 0 for y >= 0.09
# lobe one: A stays above B's transition, no lobe
# lobe two: the curves meet at (0, 1) and never again, so no region closes
# mirrored: A and B swapped, the same two lobes missing
@pytest.mark.parametrize("mirrored", [False, True])
def test_read_upset_is_monostable(mirrored):
    response_a = inverter(0.4, low=0.15)
    response_b = inverter(0.08)
    if mirrored:
        response_a, response_b = response_b, response_a
    with pytest.raises(MeasureError, match="no closed lobe of Q high and of Q low$"):
        lobes(FORCED, response_a, response_b, VDD)


# A: y = 1 - x, B: y = 1 - sqrt(x), meeting only at (0, 1) and (1, 0)
# B lies below A: the one region is a lobe of Q low, none of Q high
# mirrored: A and B swapped, a lobe of Q high and none of Q low
@pytest.mark.parametrize("mirrored, state", [(False, "Q high"), (True, "Q low")])
def test_one_lobe_only(mirrored, state):
    response_a = VDD - FORCED
    response_b = (VDD - FORCED) ** 2 / VDD
    if mirrored:
        response_a, response_b = response_b, response_a
    with pytest.raises(MeasureError, match=f"no closed lobe of {state}$"):
        lobes(FORCED, response_a, response_b, VDD)


# Read curves of an unsized cell at sf_cold and 1.62 V: the read curve has a
# gain near 0.9 in the middle, so it crosses its mirror three times and a
# third stable state sits between two lobes of about 10 mV.
def test_third_stable_state_gives_the_small_lobes():
    trace = read_traces(CASES / "tristable" / "snm.txt", ("v-sweep", "v(xread_a.qb)", "v(xread_b.q)",
                                                          "v(xhold_a.qb)", "v(xhold_b.q)"))
    forced = trace["v-sweep"]
    read = lobes(forced, trace["v(xread_a.qb)"], trace["v(xread_b.q)"], 1.62)
    hold = lobes(forced, trace["v(xhold_a.qb)"], trace["v(xhold_b.q)"], 1.62)
    assert max(read) < 0.02
    assert min(read) > 0.005
    assert min(hold) > 0.5


# A: y = 0.9 - 0.8 x, B: x = 0.9 - 0.8 y, one crossing at (0.5, 0.5)
# D = c / 9: 0.1 at c = 0.9 and -0.1 at c = -0.9, both past the crossing
def test_low_gain_is_monostable():
    response = 0.9 - 0.8 * FORCED
    with pytest.raises(MeasureError, match="no closed lobe of Q high and of Q low$"):
        snm(FORCED, response, response, VDD)


# A: y = 0.9 - 0.8 x, B: x = (0.9 - y) / 0.8, one line, so D = 0 throughout
def test_coincident_curves_have_no_lobe():
    response_a = 0.9 - 0.8 * FORCED
    response_b = (0.9 - FORCED) / 0.8
    with pytest.raises(MeasureError, match="no closed lobe of Q high and of Q low$"):
        snm(FORCED, response_a, response_b, VDD)


# Curve B overshoots VDD by the offset, so at the Q high corner the curves
# end that far apart on the side of lobe one; curve A likewise at Q low.
# The curves meet within 1e-6 VDD.
@pytest.mark.parametrize("curve, state", [
    ("b", "Q high"),
    ("a", "Q low"),
])
@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_open_lobe(curve, state, offset, passes):
    responses = {"a": inverter(0.5), "b": inverter(0.5)}
    responses[curve] = inverter(0.5, high=VDD * (1 + offset))
    if passes:
        assert snm(FORCED, responses["a"], responses["b"], VDD) == pytest.approx(
            0.49, abs=TOLERANCE)
    else:
        with pytest.raises(MeasureError, match=f"lobe of {state} is open"):
            snm(FORCED, responses["a"], responses["b"], VDD)


# Curve A is read-biased (low at 0.1) and curve B stops 1 mV short of VDD:
# at the Q high corner they end 1 mV apart on the side of lobe two, past
# the stable point where they cross, and that sliver is no lobe.
def test_end_past_the_stable_point():
    response_a = inverter(0.5, low=0.1)
    response_b = inverter(0.5, high=0.999)
    dense = numpy.linspace(0.0, VDD, 100001)
    expected = rotated_lobes(dense, inverter(0.5, low=0.1, forced=dense),
                             inverter(0.5, high=0.999, forced=dense), dense)
    assert lobes(FORCED, response_a, response_b, VDD) == pytest.approx(
        expected, abs=TOLERANCE)
    assert min(expected) > 0.3


def test_metastable_start():
    forced = numpy.linspace(0.5, VDD, 501)
    response = inverter(0.5, forced=forced)
    with pytest.raises(MeasureError, match="spans 0.5 V"):
        snm(forced, response, response, VDD)


def test_response_starting_midway():
    response = 0.47 - 0.4 * FORCED
    with pytest.raises(MeasureError, match="does not start from a held state"):
        snm(FORCED, response, response, VDD)


def test_never_flips():
    with pytest.raises(MeasureError, match="curve A ends at 1 V"):
        snm(FORCED, numpy.full_like(FORCED, VDD), inverter(0.5), VDD)


@pytest.mark.parametrize("curve, level, value, passes", [
    ("a", "high", 0.81, True), ("a", "high", 0.79, False),
    ("b", "high", 0.81, True), ("b", "high", 0.79, False),
    ("a", "low",  0.19, True), ("a", "low",  0.21, False),
    ("b", "low",  0.19, True), ("b", "low",  0.21, False),
])
def test_state_thresholds(curve, level, value, passes):
    responses = {"a": inverter(0.5), "b": inverter(0.5)}
    responses[curve] = inverter(0.5, **{level: value * VDD})
    if passes:
        assert snm(FORCED, responses["a"], responses["b"], VDD) > 0.2
    else:
        with pytest.raises(MeasureError, match="held state|never flips"):
            snm(FORCED, responses["a"], responses["b"], VDD)


def test_short_sweep():
    forced = numpy.linspace(0.0, 0.9, 901)
    response = inverter(0.45, forced=forced)
    with pytest.raises(MeasureError, match="spans 0 V to 0.9 V, expected 0 V to 1 V"):
        snm(forced, response, response, VDD)


# ends of the forced sweep just inside and just past 1e-6 VDD, both sides
@pytest.mark.parametrize("start, end, passes", [
    ( 0.9e-6, 0.0,    True), ( 1.1e-6, 0.0,    False),
    (-0.9e-6, 0.0,    True), (-1.1e-6, 0.0,    False),
    ( 0.0,    0.9e-6, True), ( 0.0,    1.1e-6, False),
    ( 0.0,   -0.9e-6, True), ( 0.0,   -1.1e-6, False),
])
def test_sweep_ends(start, end, passes):
    forced = numpy.linspace(start * VDD, VDD * (1 + end), 1001)
    response = inverter(0.5, forced=forced)
    if passes:
        assert snm(forced, response, response, VDD) == pytest.approx(
            0.49, abs=TOLERANCE)
    else:
        with pytest.raises(MeasureError, match="forced sweep spans"):
            snm(forced, response, response, VDD)


def test_repeated_forced_point():
    forced = FORCED.copy()
    forced[500] = forced[499]
    response = inverter(0.5)
    with pytest.raises(MeasureError, match="not strictly ascending"):
        snm(forced, response, response, VDD)


# Dyadic steps make the flat step exact: the response rises by one step of
# the forced node, so x - y stays the same between two points.
@pytest.mark.parametrize("curve", ["A", "B"])
@pytest.mark.parametrize("fault", ["bump", "flat"])
def test_not_an_inverter(curve, fault):
    forced = numpy.arange(1025) / 1024
    proper = inverter(0.5, forced=forced)
    faulty = proper.copy()
    if fault == "bump":
        faulty[300 if curve == "B" else 700] += 0.1
    elif curve == "B":
        faulty[301] = faulty[300] + 1 / 1024
    else:
        faulty[701] = faulty[700] - 1 / 1024
    responses = (proper, faulty) if curve == "B" else (faulty, proper)
    with pytest.raises(MeasureError, match=f"curve {curve}: x - y is not monotonic"):
        snm(forced, *responses, VDD)


def test_bad_curves():
    response = inverter(0.5)
    with pytest.raises(MeasureError, match="not strictly ascending"):
        snm(FORCED[::-1], response, response, VDD)
    bumped = response.copy()
    bumped[700] += 0.1
    with pytest.raises(MeasureError, match="curve A: x - y is not monotonic"):
        snm(FORCED, bumped, response, VDD)
    broken = response.copy()
    broken[300] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        snm(FORCED, response, broken, VDD)
    with pytest.raises(MeasureError, match="differ in length"):
        snm(FORCED, response[:-1], response, VDD)
    with pytest.raises(MeasureError, match="positive voltage"):
        snm(FORCED, response, response, 0.0)
