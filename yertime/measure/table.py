# ----------------------------------------------------------------------------
# table.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy

from yertime.measure import MeasureError

NUMBER       = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
MINIMUM_ROWS = 10


def is_number(field):
    return NUMBER.fullmatch(field) is not None


def read_table(path, columns):
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text table") from None

    # Reject an unterminated last line, because ngspice ends every row
    # with a newline and a cut file may still parse.
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, file truncated")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines or all(is_number(field) for field in lines[0][1]):
        raise MeasureError(f"{path}: no header line of column names")
    header = lines[0][1]
    if len(header) != columns:
        raise MeasureError(
            f"{path}: {len(header)} columns, expected {columns}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != columns:
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} fields, "
                f"expected {columns}")
        for field in fields:
            if not is_number(field) or not math.isfinite(float(field)):
                raise MeasureError(
                    f"{path}: line {number}: not a finite number: {field!r}")
        rows.append([float(field) for field in fields])

    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(
            f"{path}: {len(rows)} rows, expected at least {MINIMUM_ROWS}")
    return numpy.array(rows, dtype=float)
