# ----------------------------------------------------------------------------
# table.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy

from yertime.measure import MeasureError

NUMBER       = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NAME         = re.compile(r"[!-~]+")
MINIMUM_ROWS = 10


def is_number(field):
    return NUMBER.fullmatch(field) is not None


def split_table(path):
    # header names and numbered data lines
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

    # header names
    number, header = lines[0]
    for field in header:
        if is_number(field) or not NAME.fullmatch(field):
            raise MeasureError(
                f"{path}: line {number}: garbled header, {field!r} is not a "
                f"trace name")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: header repeats {', '.join(repeated)}")
    return path, header, lines[1:]


def read_rows(path, lines, columns):
    rows = []
    for number, fields in lines:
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


def read_traces(path, names):
    # Match names with their case, because ngspice writes them in lower
    # case and an upper-case header comes from another writer.
    path, header, lines = split_table(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(
            f"{path}: no trace named {', '.join(missing)}, "
            f"header holds {' '.join(header)}")
    table = read_rows(path, lines, len(header))
    return {name: table[:, header.index(name)] for name in names}
