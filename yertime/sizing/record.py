# ----------------------------------------------------------------------------
# record.py : chosen bitcell sizes into the sizes file
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

from yertime.kits import sizes as sizes_table
from yertime.sizing.deck import SIZE_KEYS, SizingError

TABLE   = "bitcell"
HEADER  = re.compile(r"^\s*\[")
RULE    = "# " + "-" * 76


def split_tables(text):
    # preamble, then (name, lines) per table
    preamble, tables = [], []
    for line in text.splitlines():
        if HEADER.match(line):
            name = line.strip().strip("[]").strip()
            tables.append((name, [line]))
        elif tables:
            tables[-1][1].append(line)
        else:
            preamble.append(line)
    return preamble, tables


def trailing_comments(lines):
    # comments and blanks at a table's end introduce the next table
    cut = len(lines)
    while cut > 1 and (not lines[cut - 1].strip() or lines[cut - 1].lstrip().startswith("#")):
        cut -= 1
    return lines[:cut], lines[cut:]


def preamble_lines(kit_name, command):
    return [
        RULE,
        f"# {kit_name}.toml : device sizes on {kit_name.upper()}, nm",
        RULE,
        f"# Written by {command}.",
        "",
    ]


def bitcell_lines(bitcell, notes):
    width = max(len(key) for key in SIZE_KEYS)
    lines = [f"[{TABLE}]"]
    lines += [f"# {note}" for note in notes]
    lines += [f"{key:<{width}} = {int(bitcell[key])}" for key in SIZE_KEYS]
    return lines


def sizes_text(old_text, kit_name, bitcell, notes, command):
    for key in SIZE_KEYS:
        value = bitcell.get(key)
        if not isinstance(value, int) or value <= 0:
            raise SizingError(f"bitcell {key} = {value!r} is not a positive whole number of nm")
    _, tables = split_tables(old_text)
    lines = preamble_lines(kit_name, command)
    placed = False
    carried = []
    for name, table_lines in tables:
        body, after = trailing_comments(table_lines)
        lines += carried
        if name == TABLE:
            lines += bitcell_lines(bitcell, notes)
            placed = True
        else:
            lines += body
        carried = after
        if not carried or carried[0].strip():
            carried = [""] + carried
    if not placed:
        lines += carried + bitcell_lines(bitcell, notes)
    else:
        lines += [line for line in carried if line.strip()]
    text = "\n".join(lines).rstrip("\n") + "\n"
    tomllib.loads(text)
    return text


def write_sizes(kit_name, bitcell, notes, command, path=None):
    path = Path(path) if path else sizes_table.sizes_path(kit_name)
    old_text = path.read_text() if path.exists() else ""
    text = sizes_text(old_text, kit_name, bitcell, notes, command)
    path.write_text(text)
    table = sizes_table.load(kit_name, path)
    if {key: table[TABLE][key] for key in SIZE_KEYS} != {key: bitcell[key] for key in SIZE_KEYS}:
        raise SizingError(f"{path}: the written sizes do not read back")
    return path
