# ----------------------------------------------------------------------------
# offset.py : latch flip point from a bisection record
# ----------------------------------------------------------------------------

import numpy

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply
from yertime.measure.table import read_traces

# the bench's record and its columns, splits in mV and nodes in V
RECORD  = "sa_offset.txt"
COLUMNS = ("kind", "split_mv", "out_start", "outb_start", "out_end", "outb_end")

# kinds of record row, as the bench writes them
RANGE_END = 0
SEARCH    = 1
CONFIRM   = 2

# fractions of VDD
RESET     = 0.05    # most distance of an output from VDD before SAE
HELD_HIGH = 0.8     # least voltage of the high output once resolved
HELD_LOW  = 0.2     # most voltage of the low output once resolved

# volts
RESOLUTION   = 0.5e-3    # widest bracket of the flip
CONFIRM_STEP = 2e-3      # distance of the confirming inputs from the flip
MATCH        = 1e-5      # the record gives splits to 1 uV


def millivolts(value):
    return f"{1000 * value:.3f} mV"


def bitline_levels(split, vdd):
    # the higher input stays at VDD, the lower one sits a split below
    return vdd + min(split, 0.0), vdd - max(split, 0.0)


def check_start(split, out, outb, vdd):
    # both outputs reset to VDD
    if abs(out - vdd) > RESET * vdd or abs(outb - vdd) > RESET * vdd:
        raise MeasureError(
            f"split {millivolts(split)}: before SAE OUT = {out:.4g} V and OUTB = {outb:.4g} V, "
            f"expected both at VDD, {vdd:.4g} V, within {RESET} VDD")


def decision(split, out, outb, vdd):
    # True when OUT resolved high
    if out >= HELD_HIGH * vdd and outb <= HELD_LOW * vdd:
        return True
    if outb >= HELD_HIGH * vdd and out <= HELD_LOW * vdd:
        return False
    raise MeasureError(
        f"split {millivolts(split)}: the latch did not resolve, OUT = {out:.4g} V and "
        f"OUTB = {outb:.4g} V, expected one at {HELD_HIGH} VDD or more and the other at "
        f"{HELD_LOW} VDD or less")


def row_kinds(kind):
    kinds = numpy.rint(kind)
    if numpy.any(numpy.abs(kind - kinds) > 0) or not set(kinds.astype(int)) <= {RANGE_END, SEARCH, CONFIRM}:
        raise MeasureError(f"row kinds must be {RANGE_END}, {SEARCH} or {CONFIRM}, got {sorted(set(kind))}")
    return kinds.astype(int)


def range_ends(split, high, kinds):
    ends = numpy.flatnonzero(kinds == RANGE_END)
    if len(ends) != 2 or split[ends[0]] == split[ends[1]]:
        raise MeasureError(f"expected two rows at the ends of the search range, got {len(ends)}")
    bottom, top = sorted(ends, key=lambda index: split[index])
    if high[top] == high[bottom]:
        side = "below" if high[top] else "above"
        raise MeasureError(
            f"OUT is {'high' if high[top] else 'low'} at both ends of the search range "
            f"{millivolts(split[bottom])} to {millivolts(split[top])}, so the flip lies {side} it")
    if not high[top]:
        raise MeasureError(
            f"OUT is low at {millivolts(split[top])} and high at {millivolts(split[bottom])}, "
            "so the outputs are swapped")
    return split[bottom], split[top]


def bracket(split, high, kinds):
    searched = kinds != CONFIRM
    lows = split[searched & ~high]
    highs = split[searched & high]
    lower, upper = lows.max(), highs.min()
    if lower >= upper:
        raise MeasureError(
            f"the decision is not monotonic in the split: OUT is low at {millivolts(lower)} "
            f"and high at {millivolts(upper)}")
    if upper - lower > RESOLUTION + MATCH:
        raise MeasureError(
            f"the flip lies between {millivolts(lower)} and {millivolts(upper)}, wider than "
            f"{millivolts(RESOLUTION)}, so the search was cut short")
    return lower, upper


def check_confirmation(split, high, kinds, flip):
    rows = numpy.flatnonzero(kinds == CONFIRM)
    if len(rows) != 2:
        raise MeasureError(f"expected two confirming rows, got {len(rows)}")
    for step, wanted in ((CONFIRM_STEP, True), (-CONFIRM_STEP, False)):
        found = [index for index in rows if abs(split[index] - (flip + step)) <= MATCH]
        if len(found) != 1:
            raise MeasureError(
                f"expected one confirming row at {millivolts(flip + step)}, the flip "
                f"{'plus' if step > 0 else 'minus'} {millivolts(CONFIRM_STEP)}, got {len(found)}")
        if bool(high[found[0]]) != wanted:
            raise MeasureError(
                f"at {millivolts(flip + step)} OUT resolved {'high' if high[found[0]] else 'low'}, "
                f"expected {'high' if wanted else 'low'}")


def flip_point(kind, split, out_start, outb_start, out_end, outb_end, vdd):
    """Signed BL - BLB, V, at which OUT turns from low to high."""
    vdd = supply(vdd)
    kind, split, out_start, outb_start, out_end, outb_end = curves(
        kind=kind, split=split, out_start=out_start, outb_start=outb_start,
        out_end=out_end, outb_end=outb_end)
    kinds = row_kinds(kind)
    for row in range(len(split)):
        check_start(split[row], out_start[row], outb_start[row], vdd)
    high = numpy.array([decision(split[row], out_end[row], outb_end[row], vdd)
                        for row in range(len(split))])

    bottom, top = range_ends(split, high, kinds)
    inside = split[kinds == SEARCH]
    if numpy.any((inside <= bottom) | (inside >= top)):
        raise MeasureError(f"a search row lies outside the range {millivolts(bottom)} to {millivolts(top)}")
    lower, upper = bracket(split, high, kinds)
    flip = (lower + upper) / 2
    check_confirmation(split, high, kinds, flip)
    return float(flip)


def record_flip(path, vdd):
    column = read_traces(path, COLUMNS)
    return flip_point(column["kind"], column["split_mv"] / 1000, column["out_start"], column["outb_start"],
                      column["out_end"], column["outb_end"], vdd)
