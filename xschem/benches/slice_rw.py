#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slice_rw.py : writes slice_rw.sch, reads and writes of one bit slice
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from yertime.cells.bit_slice import ARRAY_COLUMNS, ARRAY_ROWS
from yertime.measure.slice_rw import (ACCESS, EDGE, OPERATIONS, PRECHARGE, SELECT, TRACES, TRANSIENT, WINDOW,
                                      cycle_start, stop_time)

HERE     = Path(__file__).resolve().parent
CELLS    = HERE.parent / "cells"
LOAD     = "20f"     # DOUT pin and its wire
SPLIT    = 0.1       # V between SBL and SBLB that fires SAE
FIRING   = "15f"     # with 1 kOhm, a 33 ps SAE edge from 10% to 90%
MAX_STEP = "10p"

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.MULTILINE)


def pins(symbol):
    # centre of each pin of the symbol, in its order
    text = (CELLS / f"{symbol}.sym").read_text()
    return [(name, round((float(x0) + float(x1)) / 2), round((float(y0) + float(y1)) / 2))
            for x0, y0, x1, y1, name in PIN.findall(text)]


def picoseconds(seconds):
    return f"{round(seconds * 1e12)}p"


def pwl(first, changes, high="\\{vdd\\}"):
    """Source text of a level from first through each (time, level) change, one edge each."""
    levels = {0: "0", 1: high}
    points = [f"0 {levels[first]}"]
    now = first
    for time, wanted in changes:
        if wanted != now:
            points.append(f"{picoseconds(time)} {levels[now]} {picoseconds(time + EDGE)} {levels[wanted]}")
            now = wanted
    return f"pwl({' '.join(points)})"


def levels(operations):
    """First level and changes of every source, from the table of operations."""
    sources = {}

    # pre_b rises at each cycle start and falls after its access
    sources["pre_b"] = (0, [change for index in range(len(operations))
                            for change in ((cycle_start(index), 1), (cycle_start(index) + PRECHARGE, 0))])

    # wordlines, write enable and read window over each access
    def access(wanted):
        changes = []
        for index, operation in enumerate(operations):
            if wanted(*operation):
                start = cycle_start(index) + ACCESS
                changes += [(start, 1), (start + WINDOW, 0)]
        return 0, changes

    for row in (0, ARRAY_ROWS - 1):
        sources[f"wl{row}"] = access(lambda kind, at_row, column, bit, row=row: at_row == row)
    sources["we"] = access(lambda kind, row, column, bit: kind == "write")
    sources["window"] = access(lambda kind, row, column, bit: kind == "read")

    # selects and DIN move in the precharge before their operation
    def selected(value):
        first = value(*operations[0])
        changes = [(cycle_start(index - 1) + SELECT, value(*operation))
                   for index, operation in enumerate(operations) if index]
        return first, changes

    for column in range(ARRAY_COLUMNS):
        sources[f"col{column}"] = selected(lambda kind, row, at_column, bit, column=column: int(at_column == column))
        sources[f"col{column}_b"] = selected(lambda kind, row, at_column, bit, column=column: int(at_column != column))

    # DIN holds its last written bit through the reads
    written = []
    for kind, row, column, bit in operations:
        written.append(bit if kind == "write" else written[-1] if written else 0)
    first = written[0]
    sources["din"] = (first, [(cycle_start(index - 1) + SELECT, bit) for index, bit in enumerate(written) if index])
    return sources


def stored(row, column, operations):
    # the complement of the first bit written, so that every write flips its cell
    for kind, at_row, at_column, bit in operations:
        if kind == "write" and (at_row, at_column) == (row, column):
            return 1 - bit
    return row % 2


def initial_conditions(operations):
    nodes = []
    for row in range(ARRAY_ROWS):
        for column in range(ARRAY_COLUMNS):
            bit = stored(row, column, operations)
            nodes.append((f"xdut.xarray.xcore_r{row}_c{column}", bit))

    # the output latch holds the complement of the first read
    first = next(bit for kind, row, column, bit in operations if kind == "read")
    nodes.append(("xdut.xlatch", 1 - first))
    high = "\\{vdd\\}"
    return [f".ic v({node}.q)={high if bit else 0} v({node}.qb)={0 if bit else high}" for node, bit in nodes]


def nets():
    # bench net of each pin of bit_slice
    found = {f"WL{row}": "0" for row in range(ARRAY_ROWS)}
    found.update({"WL0": "wl0", f"WL{ARRAY_ROWS - 1}": f"wl{ARRAY_ROWS - 1}", "PRE_B": "pre_b", "WE": "we",
                  "DIN": "din", "SAE": "sae", "DOUT": "dout", "VDD": "vdd", "VSS": "0"})
    for column in range(ARRAY_COLUMNS):
        found[f"COL{column}"] = f"col{column}"
        found[f"COL{column}_B"] = f"col{column}_b"
    return found


def schematic(operations=OPERATIONS):
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        "* " + "-" * 76,
        "* slice_rw.sch : reads and writes of one bit slice, generated by slice_rw.py",
        "* " + "-" * 76,
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{{len(operations)} operations on rows 0 and 15 of both columns; "
        f"SAE at a {round(SPLIT * 1000)} mV split; {LOAD}F on DOUT}} 0 -400 0 0 0.3 0.3 {{}}",
    ]
    label = 0

    def labelled(x, y, net, flip=1):
        nonlocal label
        label += 1
        if net == "0":
            return f"C {{gnd.sym}} {x} {y} 0 0 {{name=l{label} lab=0}}"
        return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}"

    # supply and sources
    sources = [("Vdd", "vdd", "\\{vdd\\}")]
    sources += [(f"V{net}", net, pwl(first, changes)) for net, (first, changes) in levels(operations).items()
                if net != "window"]
    first, changes = levels(operations)["window"]
    sources.append(("Vwindow", "window", pwl(first, changes, high="1")))
    for index, (name, net, value) in enumerate(sources):
        x = 100 * index
        lines.append(f'C {{vsource.sym}} {x} 0 0 0 {{name={name} value="{value}"}}')
        lines.append(labelled(x, -30, net))
        lines.append(labelled(x, 30, "0"))

    # the slice, its pins by name
    x, y = 600, 600
    lines.append(f"C {{cells/bit_slice.sym}} {x} {y} 0 0 {{name=xdut}}")
    for pin, dx, dy in pins("bit_slice"):
        lines.append(labelled(x + dx, y + dy, nets()[pin], 0 if dx < 0 else 1))

    # sense enable, its expression in the commands below
    lines.append(f'C {{bsource.sym}} {100 * len(sources)} 0 0 0 {{name=Bsae VAR=V FUNC="\\{{vdd\\}} * v(fired)"}}')
    lines.append(labelled(100 * len(sources), -30, "sae"))
    lines.append(labelled(100 * len(sources), 30, "0"))

    # DOUT load
    lines.append(f"C {{capa.sym}} 900 600 0 0 {{name=Cdout value={LOAD}}}")
    lines.append(labelled(900, 570, "dout"))
    lines.append(labelled(900, 630, "0"))

    traces = " ".join(TRACES[1:])
    commands = [
        *initial_conditions(operations),
        "",
        "* SAE rises once SBL and SBLB are sae_split apart in a read window,",
        "* holds by its own feedback and falls with the window",
        f".param sae_split = {SPLIT}",
        "Bapart apart 0 V = abs(v(xdut.sbl) - v(xdut.sblb))",
        "Bset set 0 V = u(v(window) - 0.5) * max(u(v(apart) - \\{sae_split\\}), u(v(fired) - 0.5))",
        "Rfired set fired 1k",
        f"Cfired fired 0 {FIRING}",
        "",
        ".control",
        f"tran 5p {picoseconds(stop_time(operations))} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TRANSIENT} {traces}",
        ".endc",
    ]
    lines.append('C {code_shown.sym} 0 1200 0 0 {name=commands only_toplevel=true value="')
    lines.extend(commands)
    lines.append('"}')
    return "\n".join(lines) + "\n"


def main():
    out = Path(__file__).with_suffix(".sch")
    out.write_text(schematic())
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
