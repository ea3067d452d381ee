# ----------------------------------------------------------------------------
# test_measure_table.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from yertime.measure import MeasureError
from yertime.measure.table import read_traces

CASES = Path(__file__).parent / "cases" / "measure"


SMALL = ("v-sweep", "v(q)", "v(qb)")


def rows(traces):
    return [list(row) for row in zip(*(values.tolist() for values in traces.values()))]


def test_small_table():
    table = rows(read_traces(CASES / "table" / "small.txt", SMALL))
    assert len(table) == 12
    assert table[0] == [0.0, 1.0, 0.0]
    assert table[-1] == [1.0, 0.0, 1.0]


def test_bench_tables():
    snm = read_traces(CASES / "good" / "snm.txt", ("v-sweep", "v(xread_a.qb)", "v(xread_b.q)",
                                                   "v(xhold_a.qb)", "v(xhold_b.q)"))
    write = read_traces(CASES / "good" / "write_margin.txt", ("v-sweep", "v(xdut.q)", "v(xdut.qb)"))
    assert {len(values) for values in snm.values()} == {181}
    assert {len(values) for values in write.values()} == {181}


def test_least_rows():
    assert len(rows(read_traces(CASES / "table" / "ten_rows.txt", SMALL))) == 10


def test_blank_line_skipped():
    table = rows(read_traces(CASES / "table" / "blank_line.txt", SMALL))
    assert len(table) == 12
    assert table[5] == [0.454545455, 0.545454545, 0.454545455]


def test_traces_by_name():
    trace = read_traces(CASES / "table" / "small.txt", ("v(qb)", "v-sweep"))
    assert list(trace) == ["v(qb)", "v-sweep"]
    assert trace["v(qb)"][1] == 9.09090909e-02
    assert trace["v-sweep"][-1] == 1.0
    assert read_traces(CASES / "table" / "small.txt", ("v(q)",))["v(q)"][1] == 9.09090909e-01


def test_swapped_columns_by_name():
    names = ("v-sweep", "v(xread_a.qb)", "v(xread_b.q)", "v(xhold_a.qb)", "v(xhold_b.q)")
    stored = read_traces(CASES / "sf_cold" / "snm.txt", names)
    swapped = read_traces(CASES / "swapped" / "snm.txt", names)
    for name in names:
        assert swapped[name].tolist() == stored[name].tolist()
    assert stored["v(xread_a.qb)"].tolist() != stored["v(xhold_a.qb)"].tolist()


# names match with their case, as ngspice writes them
SWEEP_Q = ("v-sweep", "v(q)")


@pytest.mark.parametrize("name, names, reason", [
    ("table/small.txt",         ("v-sweep", "v(qn)"),
     "no trace named v(qn), header holds v-sweep v(q) v(qb)"),
    ("table/small.txt",         ("V-SWEEP", "v(q)", "V(QB)"),
     "no trace named V-SWEEP, V(QB)"),
    ("table/repeated.txt",      SWEEP_Q, "header repeats v(q)"),
    ("table/header_number.txt", SWEEP_Q, "line 1: garbled header, '0.00000000e+00'"),
    ("table/headerless.txt",    SWEEP_Q, "no header"),
    ("table/ragged.txt",        SWEEP_Q, "line 8: 2 fields, expected 3"),
    ("table/short.txt",         SWEEP_Q, "9 rows, expected at least 10"),
    ("table/nan.txt",           SWEEP_Q, "line 6: not a finite number: 'nan'"),
    ("table/unterminated.txt",  SWEEP_Q, "truncated"),
    ("garbled_header/snm.txt",  ("v-sweep", "v(xread_b.q)"),
     "no trace named v(xread_b.q)"),
    ("garbled_header/write_margin.txt", ("v-sweep",),
     r"line 1: garbled header, 'v(xdut\x00qb)'"),
])
def test_broken_traces(name, names, reason):
    with pytest.raises(MeasureError, match=re.escape(reason)):
        read_traces(CASES / name, names)


@pytest.mark.parametrize("name, names, reason", [
    ("table/missing.txt",       SWEEP_Q, "cannot read"),
    ("table",                   SWEEP_Q, "cannot read"),
    ("table/empty.txt",         SWEEP_Q, "no header"),
    ("table/binary.txt",        SWEEP_Q, "not a text table"),
    ("table/headerless.txt",    SWEEP_Q, "no header"),
    ("table/short.txt",         SWEEP_Q, "9 rows, expected at least 10"),
    ("table/nan.txt",           SWEEP_Q, "line 6: not a finite number: 'nan'"),
    ("table/infinite.txt",      SWEEP_Q, "line 6: not a finite number: '1.0e+999'"),
    ("table/ragged.txt",        SWEEP_Q, "line 8: 2 fields, expected 3"),
    ("table/unterminated.txt",  SWEEP_Q, "truncated"),
    ("table/repeated.txt",      SWEEP_Q, "header repeats v(q)"),
    ("table/header_number.txt", SWEEP_Q, "line 1: garbled header, '0.00000000e+00'"),
    ("truncated/snm.txt",       ("v-sweep",), "truncated"),
    ("garbled/snm.txt",         ("v-sweep",), "line 61: not a finite number"),
    ("good/write_margin.txt",   ("v-sweep", "v(xread_a.qb)"), "no trace named v(xread_a.qb)"),
])
def test_broken_table(name, names, reason):
    with pytest.raises(MeasureError, match=re.escape(reason)):
        read_traces(CASES / name, names)
