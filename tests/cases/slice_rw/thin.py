#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thin.py : keeps the rows a straight line cannot replace
# ----------------------------------------------------------------------------

import sys

import numpy

from yertime.measure.table import split_table

TOLERANCE = 5e-3    # V, on every trace


def kept(time, values, tolerance=TOLERANCE):
    # Douglas-Peucker over all traces at once
    keep = numpy.zeros(len(time), bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        fraction = (time[first + 1:last] - time[first]) / (time[last] - time[first])
        line = values[first] + fraction[:, None] * (values[last] - values[first])
        error = numpy.abs(values[first + 1:last] - line).max(axis=1)
        worst = int(numpy.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return keep


def main(source, target):
    _, header, lines = split_table(source)
    table = numpy.array([[float(field) for field in fields] for _, fields in lines])
    rows = table[kept(table[:, 0], table[:, 1:])]
    text = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    with open(target, "w") as out:
        out.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
