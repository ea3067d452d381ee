# ----------------------------------------------------------------------------
# butterfly.py : static noise margin from butterfly curves
# ----------------------------------------------------------------------------

import numpy

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply

# fractions of VDD
HELD_HIGH  = 0.8    # least response at the first point
HELD_LOW   = 0.2    # most response at the last point
SWEEP_EDGE = 1e-6   # ends of the forced sweep off 0 V and VDD
ZERO_BAND  = 1e-6   # distance taken as a crossing

# stored states of the two lobes
LOBE_ONE = "Q high"
LOBE_TWO = "Q low"


def check_sweep(forced, response_a, response_b, vdd):
    vdd = supply(vdd)
    forced, response_a, response_b = curves(
        forced=forced, response_a=response_a, response_b=response_b)
    if not numpy.all(numpy.diff(forced) > 0):
        raise MeasureError("forced sweep is not strictly ascending")
    if (abs(forced[0]) > SWEEP_EDGE * vdd
            or abs(forced[-1] - vdd) > SWEEP_EDGE * vdd):
        raise MeasureError(
            f"forced sweep spans {forced[0]:.7g} V to {forced[-1]:.7g} V, "
            f"expected 0 V to {vdd:.7g} V")
    for name, response in (("A", response_a), ("B", response_b)):
        if response[0] < HELD_HIGH * vdd:
            raise MeasureError(
                f"curve {name} starts at {response[0]:.4g} V, below "
                f"{HELD_HIGH} VDD: the cell does not start from a held state")
        if response[-1] > HELD_LOW * vdd:
            raise MeasureError(
                f"curve {name} ends at {response[-1]:.4g} V, above "
                f"{HELD_LOW} VDD: the cell never flips")
    return forced, response_a, response_b, vdd


def distance_along_diagonals(forced, response_a, response_b):
    # curve A: x = Q forced, y = QB
    # curve B: x = Q, y = QB forced
    # c = x - y along each curve
    diagonal_a = forced - response_a
    diagonal_b = response_b - forced
    if not numpy.all(numpy.diff(diagonal_a) > 0):
        raise MeasureError("curve A: x - y is not monotonic, not an inverter")
    if not numpy.all(numpy.diff(diagonal_b) < 0):
        raise MeasureError("curve B: x - y is not monotonic, not an inverter")
    diagonal_b, x_b = diagonal_b[::-1], response_b[::-1]

    # common range, every breakpoint of either curve
    low = max(diagonal_a[0], diagonal_b[0])
    high = min(diagonal_a[-1], diagonal_b[-1])
    diagonals = numpy.union1d(diagonal_a, diagonal_b)
    diagonals = diagonals[(diagonals > low) & (diagonals < high)]
    diagonals = numpy.concatenate(([low], diagonals, [high]))

    x_a = numpy.interp(diagonals, diagonal_a, forced)
    x_b = numpy.interp(diagonals, diagonal_b, x_b)
    return diagonals, x_a - x_b


def zero_crossing(diagonals, distance, before):
    fraction = distance[before] / (distance[before] - distance[before + 1])
    return diagonals[before] + fraction * (diagonals[before + 1] - diagonals[before])


def lobes(forced, response_a, response_b, vdd):
    forced, response_a, response_b, vdd = check_sweep(
        forced, response_a, response_b, vdd)
    diagonals, distance = distance_along_diagonals(forced, response_a, response_b)
    distance = numpy.where(numpy.abs(distance) <= ZERO_BAND * vdd, 0.0, distance)

    # sign changes of D = x_A - x_B with c ascending
    nonzero = numpy.flatnonzero(distance)
    turns = [before for before, after in zip(nonzero[:-1], nonzero[1:])
             if (distance[before] > 0) != (distance[after] > 0)]
    crossings = [zero_crossing(diagonals, distance, before) for before in turns]

    # Fail at an end where the curves stay apart on the side of the lobe at
    # that corner, because the lobe is open there and only a part of it would
    # be measured. An end apart on the other side lies past the stable point,
    # outside the butterfly, as the read curves end at the hot corners.
    for end, side, state in ((0, 1, LOBE_TWO), (-1, -1, LOBE_ONE)):
        if side * distance[end] > 0:
            raise MeasureError(
                f"lobe of {state} is open: the curves end "
                f"{abs(distance[end]):.4g} V apart at x - y = "
                f"{diagonals[end]:.4g} V")

    # A lobe is a region that the curves close on both sides: at a crossing,
    # or at an end of the common range where they meet on the rails. A read
    # curve of low gain crosses its mirror three times near the middle, and
    # the small lobes of that third stable state count, so such a cell fails.
    bounds = [diagonals[0], *crossings, diagonals[-1]]
    closed = [distance[0] == 0, *[True] * len(crossings), distance[-1] == 0]

    # lobe one: Q high, QB low, D < 0; lobe two: Q low, QB high, D > 0
    lobe_one, lobe_two = [], []
    for index, (low, high) in enumerate(zip(bounds[:-1], bounds[1:])):
        if not (closed[index] and closed[index + 1]):
            continue
        inside = distance[(diagonals >= low) & (diagonals <= high)]
        if numpy.max(-inside) > numpy.max(inside):
            lobe_one.append(float(numpy.max(-inside)))
        elif numpy.max(inside) > 0:
            lobe_two.append(float(numpy.max(inside)))
    missing = [state for state, found in ((LOBE_ONE, lobe_one),
                                          (LOBE_TWO, lobe_two)) if not found]
    if missing:
        raise MeasureError(
            f"butterfly has no closed lobe of {' and of '.join(missing)}")
    return min(lobe_one), min(lobe_two)


def snm(forced, response_a, response_b, vdd):
    return min(lobes(forced, response_a, response_b, vdd))
