# ----------------------------------------------------------------------------
# test_replica.py : replica cell, its tie and its read-current bench
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from yertime import layout, xschem
from yertime.cells import bitcell, bitcell_replica
from yertime.kits import sizes, sky130
from test_layout import extracted

ROOT   = Path(__file__).resolve().parents[1]
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


@pytest.fixture(scope="module")
def parts(table):
    return bitcell.layout(sky130, table), bitcell_replica.layout(sky130, table)


@pytest.fixture(scope="module")
def devices(parts, tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica")
    cell = parts[1]
    layout.build(cell, sky130, folder)
    text = extracted(folder / "mag", cell.name, folder)
    return text, [line.split()[1:6] for line in text.splitlines() if line.startswith(("X", "x"))]


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_replica_is_the_bitcell_and_one_tie(parts):
    core, replica = parts
    assert replica.outline == core.outline
    assert replica.paints[:len(core.paints)] == core.paints
    assert [layer for layer, _ in replica.paints[len(core.paints):]] == ["local_interconnect"]


def test_replica_ports_are_the_bitcell_ports_renamed(parts):
    core, replica = parts
    assert tuple(replica.port_names()) == bitcell_replica.PORTS == ("RBL", "BLB", "RWL", "VDD", "VSS")
    assert [(port.layer, port.box, port.use) for port in replica.ports] == \
        [(port.layer, port.box, port.use) for port in core.ports]
    assert [port.name for port in replica.ports] == [bitcell_replica.RENAMED[port.name] for port in core.ports]


def test_only_the_tied_node_loses_its_label(parts):
    core, replica = parts
    assert [label.name for label in core.labels] == ["Q", "QB"]
    assert replica.labels == [label for label in core.labels if label.name == "Q"]


def test_tie_runs_from_the_storage_contact_to_the_supply_contact(parts, table):
    # the right pull-up's two contacts, QB below and VDD on the upper edge
    core, replica = parts
    tie = replica.paints[-1][1]
    contacts = [box for layer, box in core.paints if layer == "pdiff_contact"
                and box.left >= tie.left and box.right <= tie.right]
    centres = sorted((box.bottom + box.top) // 2 for box in contacts)
    p = bitcell.plan(sky130, table)
    assert centres == [tie.bottom, tie.top] == [p.height - p.q_node_pdiff, p.height]


def test_replica_keeps_the_bitcell_devices(devices):
    text, found = devices
    assert len(found) == 6, text
    assert sorted((words[3], words[4].split("__")[-1][:4]) for words in found) == sorted(
        [("VDD", "pfet"), ("VDD", "pfet"), ("VSS", "nfet"), ("VSS", "nfet"), ("VSS", "nfet"), ("VSS", "nfet")])


def test_replica_reads_a_zero_through_its_pull_down(devices):
    # RBL to Q on RWL, Q to VSS on a gate held at VDD, BLB to VDD on RWL
    text, found = devices
    terminals = [(words[1], frozenset((words[0], words[2]))) for words in found if "nfet" in words[4]]
    assert ("RWL", frozenset(("RBL", "Q"))) in terminals, text
    assert ("VDD", frozenset(("Q", "VSS"))) in terminals, text
    assert ("RWL", frozenset(("BLB", "VDD"))) in terminals, text
    assert "QB" not in text


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    # bench and cell netlists from the schematics, in a folder of their own
    build = tmp_path_factory.mktemp("bench")
    kit_tcl = build / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", sizes.load("sky130")))
    os.environ.setdefault("HOME", str(build))
    parts = []
    for kind, name in (("bench", "replica_current"), ("cell", "bitcell"), ("cell", "bitcell_replica")):
        folder = "benches" if kind == "bench" else "cells"
        out = build / f"{name}.spice"
        xschem.netlist(ROOT / "xschem" / folder / f"{name}.sch", kind, out, build / "xschem" / name, kit_tcl)
        parts.append(out.read_text())
    bench = parts[0].replace(".end\n", "")
    header = f"replica current\n.lib {sky130.model_library()} tt\n.param vdd=1.8\n"
    return header + bench + "\n".join(parts[1:]) + "\n.end\n"


def run(deck, folder):
    path = folder / "replica_current.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = {NUMBER}$", done.stdout, re.M)}


def test_bench_prints_the_tracking_of_a_held_zero(deck, tmp_path):
    figures = run(deck, tmp_path)
    assert set(figures) == {"replica_ua", "cell_ua", "tracking_pct"}
    assert figures["cell_ua"] > 10
    assert figures["tracking_pct"] == pytest.approx(100 * (figures["replica_ua"] / figures["cell_ua"] - 1), abs=1e-3)
    assert abs(figures["tracking_pct"]) < 2


def test_bench_prints_nothing_for_a_flipped_cell(deck, tmp_path):
    flipped = deck.replace(".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}", ".nodeset v(xcell.q)={vdd} v(xcell.qb)=0")
    assert flipped != deck
    assert run(flipped, tmp_path) == {}
