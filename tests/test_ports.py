# ----------------------------------------------------------------------------
# test_ports.py : one port order for every cell and view
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from pathlib import Path

import pytest

from yertime import cells, layout, xschem
from yertime.cells import bit_slice, bitcell
from yertime.kits import sizes, sky130
from yertime.primitives.tiled_array import port_order

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram_sky130.toml"
NAMES  = cells.cell_names("sky130")

# schematics of parts that are no cell of their own, with their declared order
UNREGISTERED = {
    "slice_array": port_order(bitcell.PORTS, bit_slice.ARRAY_ROWS, bit_slice.ARRAY_COLUMNS),
}


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit_tcl = build / "sky130" / "kit.tcl"
    kit_tcl.parent.mkdir(parents=True)
    kit_tcl.write_text(sizes.kit_tcl("sky130", sizes.load("sky130")))
    os.environ.setdefault("HOME", str(build))
    found = {}
    for name in NAMES:
        out = build / "sky130" / "netlist" / f"{name}.spice"
        xschem.netlist(ROOT / "xschem" / "cells" / f"{name}.sch", "cell", out,
                       build / "sky130" / "xschem" / name, kit_tcl)
        found[name] = out.read_text()
    return found


def declared(name):
    return tuple(cells.module(name).PORTS)


def configured():
    table = tomllib.loads(CONFIG.read_text())
    return {entry["name"]: tuple(entry["ports"].split()) for entry in table.get("cell", [])}


def test_every_built_cell_is_configured():
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert sorted(listed) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_layout_follows_the_declared_order(name, table):
    cell = cells.draw(sky130, name, table)
    assert tuple(cell.port_names()) == declared(name)
    text = layout.magic_tcl(cell, sky130, "mag", "gds")
    numbered = dict(re.findall(r"label \{([^}]+)\} c \w+\nselect area label\nport make (\d+)", text))
    assert [numbered[port] for port in declared(name)] == [str(number) for number in range(1, len(declared(name)) + 1)]


@pytest.mark.parametrize("name", NAMES)
def test_configuration_follows_the_declared_order(name):
    assert configured()[name] == declared(name)


def subckt_ports(text):
    # xschem folds a long line into continuation lines that start with +
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.lower().startswith(".subckt"))
    return tuple(line.split()[2:])


@pytest.mark.parametrize("text, ports", [
    (".subckt cell A B\n.ends\n", ("A", "B")),
    (".subckt cell A B\n+ C D\n+ E\nX1 A B nmos\n.ends\n", ("A", "B", "C", "D", "E")),
])
def test_folded_subckt_lines_are_joined(text, ports):
    assert subckt_ports(text) == ports


@pytest.mark.parametrize("name", NAMES)
def test_schematic_follows_the_declared_order(name, netlists):
    assert subckt_ports(netlists[name]) == declared(name)


@pytest.mark.parametrize("name", sorted(UNREGISTERED))
def test_unregistered_schematic_follows_the_declared_order(name, tmp_path):
    kit_tcl = tmp_path / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", sizes.load("sky130")))
    os.environ.setdefault("HOME", str(tmp_path))
    out = tmp_path / f"{name}.spice"
    xschem.netlist(ROOT / "xschem" / "cells" / f"{name}.sch", "cell", out, tmp_path / "xschem", kit_tcl)
    assert subckt_ports(out.read_text()) == UNREGISTERED[name]
