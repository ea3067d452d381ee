# ----------------------------------------------------------------------------
# write.py : write trip point from a falling bitline sweep
# ----------------------------------------------------------------------------

import numpy

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply

# fractions of VDD
HELD_HIGH  = 0.8    # least voltage of the high node
HELD_LOW   = 0.2    # most voltage of the low node
SWEEP_EDGE = 1e-6   # ends of the bitline sweep off VDD and 0 V


def check_states(q, qb, vdd):
    # Q high first, Q low last
    for point, high, low in ((0, "q", "qb"), (-1, "qb", "q")):
        nodes = {"q": q[point], "qb": qb[point]}
        if nodes[high] < HELD_HIGH * vdd or nodes[low] > HELD_LOW * vdd:
            where = "first" if point == 0 else "last"
            raise MeasureError(
                f"{where} point has q = {nodes['q']:.4g} V, "
                f"qb = {nodes['qb']:.4g} V, expected {high} >= {HELD_HIGH} VDD "
                f"and {low} <= {HELD_LOW} VDD")


def write_trip(bitline, q, qb, vdd):
    vdd = supply(vdd)
    bitline, q, qb = curves(bitline=bitline, q=q, qb=qb)
    if not numpy.all(numpy.diff(bitline) < 0):
        raise MeasureError("bitline sweep is not strictly descending")
    if abs(bitline[0] - vdd) > SWEEP_EDGE * vdd or abs(bitline[-1]) > SWEEP_EDGE * vdd:
        raise MeasureError(
            f"bitline sweep spans {bitline[0]:.4g} V to {bitline[-1]:.4g} V, "
            f"expected VDD = {vdd:.4g} V to 0 V")
    check_states(q, qb, vdd)

    # first fall of q - qb to zero or below
    # Take the fall without a guard, because check_states leaves q - qb
    # above zero at the first point and below zero at the last.
    difference = q - qb
    after = numpy.flatnonzero(difference <= 0)[0]
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + fraction * (bitline[after] - bitline[before]))
