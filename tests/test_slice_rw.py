# ----------------------------------------------------------------------------
# test_slice_rw.py : DOUT samples of the bit-slice bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy
import pytest

from test_sense_amp_offset import post
from yertime.measure import MeasureError, slice_rw
from yertime.measure.slice_rw import (ACCESS, CYCLE, EDGE, OPERATIONS, PRECHARGE, SELECT, SETTLE, TRACES,
                                      WINDOW, cycle_start)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slice_rw"
BENCH = ROOT / "xschem" / "benches" / "slice_rw.sch"
VDD   = 1.8

# ideal slice: SAE 100 ps and DOUT 300 ps after the wordline rises
SENSE = 100e-12
LATCH = 300e-12


# ----------------------------------------------------------------------------
# Ideal transient
# ----------------------------------------------------------------------------

def stepped(first, changes):
    # breakpoints of a level through each (time, level) change
    points = [(0.0, first)]
    now = first
    for time, wanted in changes:
        if wanted != now:
            points += [(time, now), (time + EDGE, wanted)]
            now = wanted
    return points


def accesses(wanted, rise=0.0):
    changes = []
    for index, operation in enumerate(OPERATIONS):
        if wanted(*operation):
            start = cycle_start(index) + ACCESS
            changes += [(start + rise, 1), (start + WINDOW, 0)]
    return stepped(0, changes)


def selected(value):
    return stepped(value(*OPERATIONS[0]), [(cycle_start(index - 1) + SELECT, value(*operation))
                                           for index, operation in enumerate(OPERATIONS) if index])


def ideal_levels():
    levels = {"v(pre_b)": stepped(0, [change for index in range(len(OPERATIONS))
                                      for change in ((cycle_start(index), 1),
                                                     (cycle_start(index) + PRECHARGE, 0))])}
    levels["v(wl0)"] = accesses(lambda kind, row, column, bit: row == 0)
    levels["v(wl15)"] = accesses(lambda kind, row, column, bit: row == 15)
    levels["v(we)"] = accesses(lambda kind, row, column, bit: kind == "write")
    levels["v(sae)"] = accesses(lambda kind, row, column, bit: kind == "read", SENSE)
    for column in (0, 1):
        levels[f"v(col{column})"] = selected(lambda kind, row, at, bit, column=column: int(at == column))
        levels[f"v(col{column}_b)"] = selected(lambda kind, row, at, bit, column=column: int(at != column))
    levels["v(din)"] = selected(lambda kind, row, column, bit: bit)

    # DOUT starts at the complement of the first read and follows each read
    reads = [(cycle_start(index) + ACCESS + LATCH, bit)
             for index, (kind, row, column, bit) in enumerate(OPERATIONS) if kind == "read"]
    levels["v(dout)"] = stepped(1 - reads[0][1], reads)
    for name in ("v(xdut.sbl)", "v(xdut.sblb)", "v(xdut.out)", "v(xdut.outb)"):
        levels[name] = [(0.0, 1)]
    return levels


def transient(vdd=VDD, levels=None):
    levels = levels or ideal_levels()
    stop = cycle_start(len(OPERATIONS))
    times = {0.0, stop}
    times |= {time for points in levels.values() for time, _ in points}
    times |= {at for at, _, _ in slice_rw.samples()}
    times |= {cycle_start(index) - SETTLE for index in range(len(OPERATIONS))}
    grid = numpy.array(sorted({round(time * 1e15) for time in times if time <= stop})) * 1e-15
    traces = {"time": grid}
    for name, points in levels.items():
        at, value = zip(*points)
        traces[name] = vdd * numpy.interp(grid, at, value)
    return traces


def at_time(traces, time):
    return int(numpy.flatnonzero(numpy.isclose(traces["time"], time, rtol=0, atol=1e-15))[0])


def write(folder, traces, end="\n"):
    table = numpy.column_stack([traces[name] for name in TRACES])
    lines = [" ".join(TRACES)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / slice_rw.TRANSIENT).write_text("\n".join(lines) + end)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def test_ideal_slice_has_no_wrong_sample():
    assert slice_rw.count(transient(), VDD) == (0, 23)


# 8 reads sampled twice, and the 7 writes after the first read once
def test_sample_count_by_hand():
    taken = slice_rw.samples()
    assert len(taken) == 8 * 2 + 7
    first_read_end = 1e-9 + 7e-9 + 0.1e-9 + 1.4e-9 - 50e-12
    assert taken[0][:2] == (pytest.approx(first_read_end, abs=1e-15), 1)
    assert taken[1][:2] == (pytest.approx(1e-9 + 2 * 7e-9 - 50e-12, abs=1e-15), 1)
    assert [bit for _, bit, label in taken if "held" in label] == [1, 0, 0, 1, 1, 1, 1]


@pytest.mark.parametrize("vdd", [1.62, 1.98])
@pytest.mark.parametrize("index, level, wrong", [
    (0, 0.899, 1), (0, 0.901, 0),      # read of 1 while SAE is high
    (4, 0.101, 1), (4, 0.099, 0),      # read of 0 after SAE
    (2, 0.899, 1), (2, 0.901, 0),      # write after a read of 1
    (5, 0.101, 1), (5, 0.099, 0),      # write after a read of 0
])
def test_levels_just_past(vdd, index, level, wrong):
    traces = transient(vdd)
    at, bit, _ = slice_rw.samples()[index]
    assert bit == (1 if level > 0.5 else 0)
    traces["v(dout)"][at_time(traces, at)] = level * vdd
    assert slice_rw.count(traces, vdd) == (wrong, 23)


# A latch that follows each write 300 ps after WE rises is wrong after the
# writes of operations 3, 7, 9 and 12, whose data differ from the last read.
def test_write_through_counted_by_hand():
    levels = ideal_levels()
    changes = [(cycle_start(index) + ACCESS + LATCH, bit) for index, (kind, row, column, bit) in enumerate(OPERATIONS)]
    levels["v(dout)"] = stepped(0, changes)
    assert slice_rw.count(transient(levels=levels), VDD) == (4, 23)


# ----------------------------------------------------------------------------
# Sources and rules
# ----------------------------------------------------------------------------

def test_sense_enable_missing_in_a_read():
    levels = ideal_levels()
    levels["v(sae)"] = accesses(lambda kind, row, column, bit: kind == "read" and (row, column) != (15, 1), SENSE)
    with pytest.raises(MeasureError, match=r"operation 8 .*never reached its trigger"):
        slice_rw.count(transient(levels=levels), VDD)


def test_sense_enable_in_a_write():
    levels = ideal_levels()
    levels["v(sae)"] = accesses(lambda kind, row, column, bit: kind == "read" or (row, column) == (0, 1), SENSE)
    with pytest.raises(MeasureError, match=r"operation 3 .*SAE rises to 1.8 V in a write"):
        slice_rw.count(transient(levels=levels), VDD)


def shifted(points, old, new):
    # the edge that starts at old moved to start at new
    return [(new + time - old if -1e-15 < time - old < EDGE + 1e-15 else time, value) for time, value in points]


def test_precharge_while_the_wordline_is_high():
    levels = ideal_levels()
    fall = cycle_start(1) + PRECHARGE
    levels["v(pre_b)"] = shifted(levels["v(pre_b)"], fall, cycle_start(1) + ACCESS + WINDOW - 20e-12)
    with pytest.raises(MeasureError, match=r"pre_b is .* while v\(wl0\) is"):
        slice_rw.count(transient(levels=levels), VDD)


def test_sense_enable_falls_after_the_precharge():
    levels = ideal_levels()
    fall = cycle_start(1) + ACCESS + WINDOW
    levels["v(sae)"] = shifted(levels["v(sae)"], fall, cycle_start(1) + PRECHARGE + 20e-12)
    with pytest.raises(MeasureError, match=r"pre_b is .* while v\(sae\) is"):
        slice_rw.count(transient(levels=levels), VDD)


def test_select_moves_while_precharge_is_off():
    levels = ideal_levels()
    for name in ("v(col0)", "v(col0_b)", "v(col1)", "v(col1_b)"):
        levels[name] = shifted(levels[name], cycle_start(1) + SELECT, cycle_start(2) + 20e-12)
    with pytest.raises(MeasureError, match=r"v\(col0\) is .* while pre_b"):
        slice_rw.count(transient(levels=levels), VDD)


@pytest.mark.parametrize("pair", slice_rw.RESTORED)
@pytest.mark.parametrize("lower", [0, 1])
@pytest.mark.parametrize("apart, passes", [(9e-3, True), (11e-3, False)])
def test_restore_equal_just_past(pair, lower, apart, passes):
    traces = transient()
    index = at_time(traces, cycle_start(5) - SETTLE)
    traces[pair[lower]][index] -= apart
    if passes:
        assert slice_rw.count(traces, VDD) == (0, 23)
    else:
        with pytest.raises(MeasureError, match="operation 6 .*precharge is too short"):
            slice_rw.count(traces, VDD)


@pytest.mark.parametrize("level, passes", [(0.951, True), (0.949, False)])
def test_restore_level_just_past(level, passes):
    traces = transient()
    index = at_time(traces, cycle_start(3) - SETTLE)
    for name in ("v(xdut.out)", "v(xdut.outb)"):
        traces[name][index] = level * VDD
    if passes:
        assert slice_rw.count(traces, VDD) == (0, 23)
    else:
        with pytest.raises(MeasureError, match="operation 4 .*precharge is too short"):
            slice_rw.count(traces, VDD)


@pytest.mark.parametrize("first, second, message", [
    ("v(wl0)", "v(wl15)", r"operation 1 \(write row 0 column 0\): v\(wl0\) is 0, expected 1"),
    ("v(col0)", "v(col1)", r"operation 1 \(write row 0 column 0\): v\(col0\) is 0, expected 1"),
])
def test_swapped_sources(first, second, message):
    traces = transient()
    traces[first], traces[second] = traces[second], traces[first]
    with pytest.raises(MeasureError, match=message):
        slice_rw.count(traces, VDD)


def test_source_between_levels():
    traces = transient()
    traces["v(din)"] = numpy.full_like(traces["v(din)"], 0.5 * VDD)
    with pytest.raises(MeasureError, match=r"v\(din\) is 0.9 V .* between"):
        slice_rw.count(traces, VDD)


def test_short_transient():
    traces = transient()
    keep = traces["time"] < cycle_start(15) + CYCLE / 2
    with pytest.raises(MeasureError, match="the transient covers"):
        slice_rw.count({name: values[keep] for name, values in traces.items()}, VDD)


def test_time_not_ascending():
    traces = transient()
    traces["time"][100] = traces["time"][99]
    with pytest.raises(MeasureError, match="ascending"):
        slice_rw.count(traces, VDD)


def test_missing_trace():
    traces = transient()
    del traces["v(xdut.outb)"]
    with pytest.raises(MeasureError, match=r"no trace named v\(xdut.outb\)"):
        slice_rw.count(traces, VDD)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_written_transient(monkeypatch, capsys, tmp_path):
    write(tmp_path, transient())
    status, out, err = post(monkeypatch, capsys, "slice_rw", tmp_path)
    assert (status, err) == (0, "")
    assert out == "wrong_bits = 0.0000\nsamples = 23.0000\n"


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("unterminated", "file truncated"),
    ("garbled", "not a finite number: 'x'"),
    ("renamed", r"no trace named v(xdut.sbl)"),
])
def test_broken_transient_prints_nothing(monkeypatch, capsys, tmp_path, case, message):
    if case == "unterminated":
        write(tmp_path, transient(), end="")
    elif case != "missing":
        write(tmp_path, transient())
        path = tmp_path / slice_rw.TRANSIENT
        lines = path.read_text().split("\n")
        if case == "garbled":
            lines[200] = " ".join(["x"] + lines[200].split()[1:])
        else:
            lines[0] = lines[0].replace("v(xdut.sbl)", "v(sbl)")
        path.write_text("\n".join(lines))
    status, out, err = post(monkeypatch, capsys, "slice_rw", tmp_path)
    assert (status, out) == (1, "")
    assert message in err


# Runs at tt and 1.8 V on the schematic, SAE at a 100 mV and a 300 mV split,
# thinned by thin.py. At 100 mV DOUT keeps its first level, so every read of
# 1 is wrong twice and five writes hold the wrong level.
@pytest.mark.parametrize("case, wrong", [("tt", 13), ("tt_split_300mv", 0)])
def test_recorded_run(monkeypatch, capsys, case, wrong):
    status, out, err = post(monkeypatch, capsys, "slice_rw", CASES / case)
    assert (status, err) == (0, "")
    assert out == f"wrong_bits = {wrong}.0000\nsamples = 23.0000\n"


# ----------------------------------------------------------------------------
# Expected bits against the bench's sources
# ----------------------------------------------------------------------------

SOURCE  = re.compile(r"name=V(\w+) value=\"pwl\(([^)]*)\)\"")
INITIAL = re.compile(r"v\(xdut\.xarray\.xcore_r(\d+)_c(\d+)\.q\)=(\S+)")


def bench_sources(text):
    found = {}
    for name, points in SOURCE.findall(text):
        words = points.replace("\\{vdd\\}", "1").split()
        found[name] = ([float(word.rstrip("p")) * 1e-12 for word in words[0::2]],
                       [float(word) for word in words[1::2]])
    return found


def replay(sources, initial):
    """Operations that the sources perform on a memory holding initial."""
    memory = dict(initial)
    done = []
    for index in range(len(OPERATIONS)):
        at = cycle_start(index) + ACCESS + WINDOW / 2
        level = {name: round(numpy.interp(at, *points)) for name, points in sources.items()}
        rows = [row for row in (0, 15) if level[f"wl{row}"]]
        columns = [column for column in (0, 1) if level[f"col{column}"] and not level[f"col{column}_b"]]
        assert len(rows) == 1 and len(columns) == 1, f"operation {index + 1} selects no single cell"
        cell = (rows[0], columns[0])
        if level["we"]:
            memory[cell] = level["din"]
            done.append(("write", *cell, level["din"]))
        else:
            assert level["window"], f"operation {index + 1} opens no read window"
            done.append(("read", *cell, memory[cell]))
    return done


def bench_text():
    return BENCH.read_text()


def initial_cells(text):
    return {(int(row), int(column)): int(value != "0") for row, column, value in INITIAL.findall(text)}


def test_expected_bits_follow_the_sources():
    text = bench_text()
    assert replay(bench_sources(text), initial_cells(text)) == list(OPERATIONS)


@pytest.mark.parametrize("first, second", [("wl0", "wl15"), ("col0", "col1")])
def test_a_swap_in_the_sources_shows(first, second):
    text = bench_text()
    sources = bench_sources(text)
    sources[first], sources[second] = sources[second], sources[first]
    if first == "col0":
        sources["col0_b"], sources["col1_b"] = sources["col1_b"], sources["col0_b"]
    assert replay(sources, initial_cells(text)) != list(OPERATIONS)


def test_every_cell_written_both_ways_and_dout_moves_both_ways():
    text = bench_text()
    initial = initial_cells(text)
    written = {}
    for kind, row, column, bit in OPERATIONS:
        if kind == "write":
            written.setdefault((row, column), []).append(bit)
    assert {cell: sorted(set(bits)) for cell, bits in written.items()} == {
        (0, 0): [0, 1], (0, 1): [0, 1], (15, 0): [0, 1], (15, 1): [0, 1]}
    assert all(initial[cell] != bits[0] for cell, bits in written.items())
    reads = [bit for kind, row, column, bit in OPERATIONS if kind == "read"]
    moves = set(zip(reads, reads[1:])) - {(0, 0), (1, 1)}
    assert moves == {(0, 1), (1, 0)}


def test_sense_enable_source():
    text = bench_text()
    assert ".param sae_split = 0.1" in text
    assert "Bapart apart 0 V = abs(v(xdut.sbl) - v(xdut.sblb))" in text
    assert "name=Cdout value=20f" in text
