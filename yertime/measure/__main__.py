# ----------------------------------------------------------------------------
# __main__.py : post scripts of the sign-off benches
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from yertime.measure import MeasureError, butterfly, offset, resolve, slice_rw, write
from yertime.measure.curves import supply
from yertime.measure.table import read_traces

# trace names as the benches write them
SWEEP    = "v-sweep"
READ_A   = "v(xread_a.qb)"    # Q forced
READ_B   = "v(xread_b.q)"     # QB forced
HOLD_A   = "v(xhold_a.qb)"    # Q forced
HOLD_B   = "v(xhold_b.q)"     # QB forced
WRITE_Q  = "v(xdut.q)"
WRITE_QB = "v(xdut.qb)"


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    return Path(folder), supply(vdd)


def figure(path, name, measure, *arguments, scale=1000):
    try:
        return scale * measure(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {name}: {error}") from None


def snm(folder, vdd):
    # the scale is the forced node
    path = folder / "snm.txt"
    trace = read_traces(path, (SWEEP, READ_A, READ_B, HOLD_A, HOLD_B))
    return {
        "read_snm_mv": figure(path, "read curves", butterfly.snm,
                              trace[SWEEP], trace[READ_A], trace[READ_B], vdd),
        "hold_snm_mv": figure(path, "hold curves", butterfly.snm,
                              trace[SWEEP], trace[HOLD_A], trace[HOLD_B], vdd),
    }


def write_margin(folder, vdd):
    # the scale is the bitline
    path = folder / "write_margin.txt"
    trace = read_traces(path, (SWEEP, WRITE_Q, WRITE_QB))
    return {
        "margin_mv": figure(path, "write sweep", write.write_trip,
                            trace[SWEEP], trace[WRITE_Q], trace[WRITE_QB],
                            vdd),
    }


def sa_offset(folder, vdd):
    path = folder / offset.RECORD
    return {"offset_mv": figure(path, "bisection", offset.record_flip, path, vdd)}


def sa_resolve(folder, vdd):
    path = folder / resolve.TRANSIENT
    return {"resolve_ps": figure(path, "transient", resolve.transient_resolve, path, vdd, scale=1e12)}


def slice_errors(folder, vdd):
    wrong, taken = slice_rw.transient_count(folder / slice_rw.TRANSIENT, vdd)
    return {"wrong_bits": wrong, "samples": taken}


COMMANDS = {"snm": snm, "write_margin": write_margin, "sa_offset": sa_offset, "sa_resolve": sa_resolve,
            "slice_rw": slice_errors}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) != 1 or argv[0] not in COMMANDS:
            raise MeasureError(
                f"expected one subcommand of {', '.join(COMMANDS)}, "
                f"got {' '.join(argv) or 'none'}")
        figures = COMMANDS[argv[0]](*environment())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
