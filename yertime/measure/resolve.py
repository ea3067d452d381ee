# ----------------------------------------------------------------------------
# resolve.py : latch resolve time from a sense transient
# ----------------------------------------------------------------------------

import numpy

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply
from yertime.measure.offset import HELD_HIGH, HELD_LOW, RESET
from yertime.measure.table import read_traces

# the bench's transient and its traces
TRANSIENT = "sa_resolve.txt"
TRACES    = ("time", "v(sae)", "v(bl)", "v(blb)", "v(out)", "v(outb)")

# fractions of VDD
ENABLE_LOW = 0.1    # most SAE of the reset phase
ENABLED    = 0.5    # SAE level that starts the time
APART      = 0.9    # output difference that ends it


def first_rise(time, values, level, start=0):
    # interpolated time of the first rise through level at or after start
    above = numpy.flatnonzero(values[start:] >= level)
    if not len(above):
        return None
    after = start + above[0]
    if after == 0:
        return float(time[0])
    before = after - 1
    fraction = (level - values[before]) / (values[after] - values[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def check_reset(sae, out, outb, vdd):
    # both outputs at VDD while SAE is low
    if sae[0] > ENABLE_LOW * vdd:
        raise MeasureError(f"SAE starts at {sae[0]:.4g} V, expected {ENABLE_LOW} VDD or less")
    rising = numpy.flatnonzero(sae > ENABLE_LOW * vdd)
    end = rising[0] if len(rising) else len(sae)
    drift = max(numpy.max(numpy.abs(out[:end] - vdd)), numpy.max(numpy.abs(outb[:end] - vdd)))
    if drift > RESET * vdd:
        raise MeasureError(
            f"before SAE the outputs stray {drift:.4g} V from VDD, expected {RESET} VDD or less")


def resolve_time(time, sae, bl, blb, out, outb, vdd):
    """Seconds from SAE at VDD/2 to the outputs 0.9 VDD apart, the right way round."""
    vdd = supply(vdd)
    time, sae, bl, blb, out, outb = curves(time=time, sae=sae, bl=bl, blb=blb, out=out, outb=outb)
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasureError("time is not strictly ascending")
    check_reset(sae, out, outb, vdd)
    if bl[0] == blb[0]:
        raise MeasureError("BL and BLB start equal, so no output is expected to win")
    sign = 1.0 if bl[0] > blb[0] else -1.0
    winner, loser = (out, outb) if sign > 0 else (outb, out)

    enabled = first_rise(time, sae, ENABLED * vdd)
    if enabled is None:
        raise MeasureError(f"SAE never reaches {ENABLED} VDD")
    start = int(numpy.searchsorted(time, enabled))
    apart = first_rise(time, sign * (out - outb), APART * vdd, start)
    wrong = first_rise(time, -sign * (out - outb), APART * vdd, start)
    if wrong is not None and (apart is None or wrong < apart):
        raise MeasureError(f"the latch resolved the wrong way, {'OUTB' if sign > 0 else 'OUT'} high")
    if apart is None:
        raise MeasureError(f"the outputs never come {APART} VDD apart after SAE")
    if winner[-1] < HELD_HIGH * vdd or loser[-1] > HELD_LOW * vdd:
        raise MeasureError(
            f"the outputs end at {winner[-1]:.4g} V and {loser[-1]:.4g} V, expected "
            f"{HELD_HIGH} VDD or more and {HELD_LOW} VDD or less")
    return apart - enabled


def transient_resolve(path, vdd):
    trace = read_traces(path, TRACES)
    return resolve_time(*(trace[name] for name in TRACES), vdd)
