# ----------------------------------------------------------------------------
# slice_rw.py : wrong DOUT samples of the bit-slice bench
# ----------------------------------------------------------------------------

import numpy

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply
from yertime.measure.table import read_traces

# the bench's transient and its traces
TRANSIENT = "slice_rw.txt"
TRACES    = ("time", "v(dout)", "v(sae)", "v(pre_b)", "v(wl0)", "v(wl15)",
             "v(col0)", "v(col0_b)", "v(col1)", "v(col1_b)", "v(we)", "v(din)",
             "v(xdut.sbl)", "v(xdut.sblb)", "v(xdut.out)", "v(xdut.outb)")

# sense lines and sense-amp outputs, restored before each access
RESTORED = (("v(xdut.sbl)", "v(xdut.sblb)"), ("v(xdut.out)", "v(xdut.outb)"))

# ----------------------------------------------------------------------------
# Cycle, seconds
# ----------------------------------------------------------------------------
# Each cycle starts as pre_b rises and ends with the precharge that follows
# its access. The selects and DIN of the next operation move only while
# pre_b is low.
START     = 1.00e-9    # precharge before the first cycle
CYCLE     = 7.00e-9
EDGE      = 50e-12     # every source edge
ACCESS    = 0.10e-9    # WL, WE and the read window rise
WINDOW    = 1.40e-9    # WL, WE and the read window fall, SAE with them
PRECHARGE = 1.65e-9    # pre_b falls
SELECT    = 1.75e-9    # selects and DIN move to the next operation
SETTLE    = 50e-12     # a sample stands this far before the edge ending its phase

# fractions of VDD
HIGH  = 0.9
LOW   = 0.1
CLOSE = 0.95    # least level of a restored line

# most difference of a restored pair, V, against the sense amp's 12 mV sigma
EQUAL = 10e-3

ROWS    = (0, 15)
COLUMNS = (0, 1)

# ----------------------------------------------------------------------------
# Operations
# ----------------------------------------------------------------------------
# kind, row, column and bit: the data written, or the data a read returns.
# The first half writes and reads back a checkerboard cell by cell, and the
# second half writes its complement before reading the four cells again.
OPERATIONS = (
    ("write", 0, 0, 1),  ("read", 0, 0, 1),
    ("write", 0, 1, 0),  ("read", 0, 1, 0),
    ("write", 15, 0, 0), ("read", 15, 0, 0),
    ("write", 15, 1, 1), ("read", 15, 1, 1),
    ("write", 0, 0, 0),  ("write", 0, 1, 1), ("write", 15, 0, 1), ("write", 15, 1, 0),
    ("read", 0, 0, 0),   ("read", 0, 1, 1),  ("read", 15, 0, 1),  ("read", 15, 1, 0),
)


def cycle_start(index):
    return START + index * CYCLE


def stop_time(operations=OPERATIONS):
    return cycle_start(len(operations))


def samples(operations=OPERATIONS):
    """(time, expected bit, label) of every DOUT sample."""
    found = []
    held = None
    for index, (kind, row, column, bit) in enumerate(operations):
        start = cycle_start(index)
        name = f"operation {index + 1} ({kind} row {row} column {column})"
        if kind == "read":
            found.append((start + ACCESS + WINDOW - SETTLE, bit, f"{name}, SAE high"))
            found.append((start + CYCLE - SETTLE, bit, f"{name}, after SAE"))
            held = bit
        elif held is not None:
            found.append((start + CYCLE - SETTLE, held, f"{name}, held through the write"))
    return found


# ----------------------------------------------------------------------------
# Checks of the recorded sources
# ----------------------------------------------------------------------------

def level(value, vdd, name, at):
    # 1 or 0, and nothing between
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    raise MeasureError(f"{name} is {value:.4g} V at {at}, between {LOW} VDD and {HIGH} VDD")


def wanted_controls(kind, row, column, bit):
    wanted = {"v(wl0)": int(row == 0), "v(wl15)": int(row == 15), "v(we)": int(kind == "write")}
    for other in COLUMNS:
        wanted[f"v(col{other})"] = int(other == column)
        wanted[f"v(col{other}_b)"] = int(other != column)
    if kind == "write":
        wanted["v(din)"] = bit
    return wanted


def check_operations(trace, vdd, operations):
    # sources in the middle of each access against the table
    for index, (kind, row, column, bit) in enumerate(operations):
        if kind not in ("read", "write") or row not in ROWS or column not in COLUMNS or bit not in (0, 1):
            raise MeasureError(f"operation {index + 1}: {kind} row {row} column {column} bit {bit} "
                               f"is not in the bench")
        at = cycle_start(index) + ACCESS + WINDOW / 2
        for name, wanted in wanted_controls(kind, row, column, bit).items():
            found = level(numpy.interp(at, trace["time"], trace[name]), vdd, name,
                          f"{1e9 * at:.3f} ns")
            if found != wanted:
                raise MeasureError(f"operation {index + 1} ({kind} row {row} column {column}): "
                                   f"{name} is {found}, expected {wanted}")


def check_rules(trace, vdd):
    # WL and SAE low whenever pre_b leaves VDD, selects moving only under pre_b low
    time, pre_b = trace["time"], trace["v(pre_b)"]
    asserted = pre_b < HIGH * vdd
    for name in ("v(wl0)", "v(wl15)", "v(sae)"):
        late = numpy.flatnonzero(asserted & (trace[name] > LOW * vdd))
        if len(late):
            raise MeasureError(f"pre_b is {pre_b[late[0]]:.4g} V at {1e9 * time[late[0]]:.3f} ns while "
                               f"{name} is {trace[name][late[0]]:.4g} V, above {LOW} VDD")
    for name in ("v(col0)", "v(col0_b)", "v(col1)", "v(col1_b)"):
        moving = (trace[name] > LOW * vdd) & (trace[name] < HIGH * vdd)
        loose = numpy.flatnonzero(moving & (pre_b > LOW * vdd))
        if len(loose):
            raise MeasureError(f"{name} is {trace[name][loose[0]]:.4g} V at {1e9 * time[loose[0]]:.3f} ns "
                               f"while pre_b is {pre_b[loose[0]]:.4g} V, above {LOW} VDD")


def check_restore(trace, vdd, operations):
    # both pairs high and equal at the end of the precharge before each access
    for index, (kind, row, column, bit) in enumerate(operations):
        at = cycle_start(index) - SETTLE
        for pair in RESTORED:
            first, second = (float(numpy.interp(at, trace["time"], trace[name])) for name in pair)
            if min(first, second) < CLOSE * vdd or abs(first - second) > EQUAL:
                raise MeasureError(
                    f"operation {index + 1} ({kind} row {row} column {column}): {pair[0]} = {first:.4g} V and "
                    f"{pair[1]} = {second:.4g} V at the end of its precharge, expected both at {CLOSE} VDD or more "
                    f"and {1000 * EQUAL:.0f} mV apart at most, so the precharge is too short")


def check_enables(trace, vdd, operations):
    # SAE fired in each read window and never in a write cycle
    time, sae = trace["time"], trace["v(sae)"]
    for index, (kind, row, column, bit) in enumerate(operations):
        start = cycle_start(index)
        name = f"operation {index + 1} ({kind} row {row} column {column})"
        if kind == "read":
            at = start + ACCESS + WINDOW - SETTLE
            value = numpy.interp(at, time, sae)
            if value < HIGH * vdd:
                raise MeasureError(f"{name}: SAE is {value:.4g} V at the end of the read window, "
                                   f"so the split never reached its trigger")
        else:
            inside = (time >= start) & (time <= start + CYCLE)
            if numpy.max(sae[inside]) > LOW * vdd:
                raise MeasureError(f"{name}: SAE rises to {numpy.max(sae[inside]):.4g} V in a write")


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------

def wrong(value, bit, vdd):
    return value < HIGH * vdd if bit else value > LOW * vdd


def count(trace, vdd, operations=OPERATIONS):
    """(wrong DOUT samples, samples taken) of the recorded transient."""
    vdd = supply(vdd)
    missing = [name for name in TRACES if name not in trace]
    if missing:
        raise MeasureError(f"no trace named {', '.join(missing)}")
    trace = dict(zip(TRACES, curves(**{name: trace[name] for name in TRACES})))
    time = trace["time"]
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasureError("time is not strictly ascending")
    taken = samples(operations)
    last = max(at for at, _, _ in taken)
    if time[0] > 0 or time[-1] < last:
        raise MeasureError(f"the transient covers {1e9 * time[0]:.3f} ns to {1e9 * time[-1]:.3f} ns, "
                           f"expected 0 ns to {1e9 * last:.3f} ns at least")
    check_operations(trace, vdd, operations)
    check_rules(trace, vdd)
    check_restore(trace, vdd, operations)
    check_enables(trace, vdd, operations)
    values = numpy.interp([at for at, _, _ in taken], time, trace["v(dout)"])
    errors = sum(wrong(value, bit, vdd) for value, (_, bit, _) in zip(values, taken))
    return int(errors), len(taken)


def transient_count(path, vdd):
    trace = read_traces(path, TRACES)
    try:
        return count(trace, vdd)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
