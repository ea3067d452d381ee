# ----------------------------------------------------------------------------
# test_measure_table.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from yertime.measure import MeasureError
from yertime.measure.table import read_table

CASES = Path(__file__).parent / "cases" / "measure"


def test_small_table():
    table = read_table(CASES / "table" / "small.txt", 3)
    assert table.shape == (12, 3)
    assert table[0].tolist() == [0.0, 1.0, 0.0]
    assert table[-1].tolist() == [1.0, 0.0, 1.0]


def test_bench_tables():
    assert read_table(CASES / "good" / "snm.txt", 5).shape == (181, 5)
    assert read_table(CASES / "good" / "write_margin.txt", 3).shape == (181, 3)


@pytest.mark.parametrize("name, columns, reason", [
    ("table/missing.txt",      3, "cannot read"),
    ("table",                  3, "cannot read"),
    ("table/empty.txt",        3, "no header"),
    ("table/binary.txt",       3, "not a text table"),
    ("table/headerless.txt",   3, "no header"),
    ("table/short.txt",        3, "9 rows, expected at least 10"),
    ("table/nan.txt",          3, "line 6: not a finite number: 'nan'"),
    ("table/infinite.txt",     3, "line 6: not a finite number: '1.0e+999'"),
    ("table/ragged.txt",       3, "line 8: 2 fields, expected 3"),
    ("table/unterminated.txt", 3, "truncated"),
    ("truncated/snm.txt",      5, "truncated"),
    ("garbled/snm.txt",        5, "line 61: not a finite number"),
    ("good/write_margin.txt",  5, "3 columns, expected 5"),
])
def test_broken_table(name, columns, reason):
    with pytest.raises(MeasureError, match=re.escape(reason)):
        read_table(CASES / name, columns)
