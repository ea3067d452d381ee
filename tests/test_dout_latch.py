# ----------------------------------------------------------------------------
# test_dout_latch.py : output latch ports, pitch and extracted latch
# ----------------------------------------------------------------------------

import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from test_layout import extracted
from yertime import layout, xschem
from yertime.cells import bitcell, dout_latch
from yertime.kits import sizes, sky130
from yertime.layout import LayoutError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "dout_latch"
UNIT   = CASES / "unit_inverter.spice"
RECORD = CASES / "latch_hold_tt.txt"

# unit inverter of the estimate: PMOS width over NMOS width, and the bench's load
GAMMA   = 2.6
LOAD_FF = 20.0

# output of each NAND2: its input, on the output side of the stack, and its feedback
NANDS = {"Q": ("OUTB", "QB"), "QB": ("OUT", "Q"), "DOUT": ("OUTB", "QB"), "DOUTB": ("OUT", "Q")}


@pytest.fixture(scope="module")
def table():
    return sizes.load("sky130")


def resized(table, cell, **values):
    changed = copy.deepcopy(table)
    changed[cell].update(values)
    return changed


# ----------------------------------------------------------------------------
# Ports and pitch
# ----------------------------------------------------------------------------

def test_ports_and_their_edges(table):
    cell = dout_latch.layout(sky130, table)
    assert tuple(cell.port_names()) == dout_latch.PORTS == ("OUT", "OUTB", "DOUT", "VDD", "VSS")
    ports = {port.name: port for port in cell.ports}
    height = cell.outline.height
    assert ports["OUT"].box.top == ports["OUTB"].box.top == height
    assert ports["OUT"].box.right < ports["OUTB"].box.left
    assert ports["DOUT"].box.bottom == 0
    assert {name: ports[name].layer for name in ("OUT", "OUTB", "DOUT")} == dict.fromkeys(
        ("OUT", "OUTB", "DOUT"), "second_metal")
    assert (ports["VDD"].use, ports["VSS"].use) == ("power", "ground")
    assert ports["VDD"].box.width == ports["VSS"].box.width == cell.outline.width


def test_width_is_two_bitcell_columns(table):
    plan = dout_latch.plan(sky130, table)
    assert plan.width == 2 * bitcell.plan(sky130, table).width == plan.outline.width
    wider = resized(table, "bitcell", pull_down_width=1200)
    assert bitcell.plan(sky130, wider).width > bitcell.plan(sky130, table).width
    assert dout_latch.plan(sky130, wider).width == 2 * bitcell.plan(sky130, wider).width


def test_devices_follow_the_sizes_table(table):
    plan = dout_latch.plan(sky130, resized(table, "dout_latch", driver_pull_down_width=3000))
    sized = {gate.name: (gate.nmos.width, gate.pmos.width) for gate in plan.gates}
    assert sized == {"balance": (3000, 2500), "reset": (1000, 2500), "set": (1000, 2500), "drive": (3000, 2500)}
    assert all(shape.top <= plan.height for gate in plan.gates for _, shape in gate.pmos.shapes)


def test_gates_lie_in_their_quarters(table):
    plan = dout_latch.plan(sky130, table)
    quarter = plan.width // len(plan.gates)
    for index, gate in enumerate(plan.gates):
        left = gate.input_link.left
        right = max(gate.nmos.outline.right, gate.pmos.outline.right)
        assert index * quarter < left and right < (index + 1) * quarter


def test_long_devices_are_refused(table):
    with pytest.raises(LayoutError, match="more than a quarter"):
        dout_latch.plan(sky130, resized(table, "dout_latch", driver_pull_down_length=800,
                                        driver_pull_up_length=800))


# ----------------------------------------------------------------------------
# Extracted latch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory, table):
    folder = tmp_path_factory.mktemp("dout_latch")
    layout.build(dout_latch.layout(sky130, table), sky130, folder)
    return folder


@pytest.fixture(scope="module")
def devices(built):
    text = extracted(built / "mag", "dout_latch", built)
    found = []
    for line in text.splitlines():
        words = line.split()
        if line[:1] in "Xx" and len(words) > 5:
            kind = next(kind for kind, model in sky130.DEVICES.items() if model in words)
            found.append((kind, *(word.upper() for word in words[1:5])))
    return found


def test_extraction_counts_the_devices(devices):
    kinds = [device[0] for device in devices]
    assert (kinds.count("nfet"), kinds.count("pfet")) == (8, 8)


def test_every_pull_up_reaches_the_supply(devices):
    pull_ups = [device for device in devices if device[0] == "pfet"]
    assert all(bulk == "VDD" and "VDD" in (drain, source) for _, drain, _, source, bulk in pull_ups)
    outputs = sorted(drain if source == "VDD" else source for _, drain, _, source, _ in pull_ups)
    assert outputs == sorted(list(NANDS) * 2)


@pytest.mark.parametrize("output", NANDS)
def test_each_output_is_a_nand_of_its_input_and_feedback(devices, output):
    input_net, feedback = NANDS[output]
    up_gates = sorted(gate for kind, drain, gate, source, _ in devices
                      if kind == "pfet" and output in (drain, source))
    assert up_gates == sorted((input_net, feedback))

    # input device on the output side of the stack, feedback device on ground
    pull_downs = [device for device in devices if device[0] == "nfet"]
    top = [(gate, source if drain == output else drain) for _, drain, gate, source, _ in pull_downs
           if output in (drain, source)]
    assert len(top) == 1 and top[0][0] == input_net
    stack = top[0][1]
    bottom = [(gate, source if drain == stack else drain) for _, drain, gate, source, _ in pull_downs
              if stack in (drain, source) and output not in (drain, source)]
    assert bottom == [(feedback, "VSS")]


def test_the_latch_nodes_cross_couple(devices):
    # Q drives the gates that make QB, and the reverse, so the pair holds
    gates_of = {net: {gate for kind, drain, gate, source, _ in devices if net in (drain, source) and kind == "pfet"}
                for net in ("Q", "QB")}
    assert "QB" in gates_of["Q"] and "Q" in gates_of["QB"]


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_schematic_devices_follow_the_table(tmp_path, table):
    kit_tcl = tmp_path / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", table))
    os.environ.setdefault("HOME", str(tmp_path))
    out = tmp_path / "dout_latch.spice"
    xschem.netlist(ROOT / "xschem" / "cells" / "dout_latch.sch", "cell", out, tmp_path / "xschem", kit_tcl)
    lines = [line.split() for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 16 and not any(word.startswith("m=") for words in lines for word in words)
    latch = table["dout_latch"]
    for words in lines:
        name, size = words[0], dict(word.split("=") for word in words if "=" in word)
        role = "driver" if name.startswith(("Xbalance", "Xdrive")) else "latch"
        kind = "pull_up" if "_up_" in name else "pull_down"
        assert float(size["W"]) * 1000 == latch[f"{role}_{kind}_width"]
        assert float(size["L"]) * 1000 == latch[f"{role}_{kind}_length"]


# ----------------------------------------------------------------------------
# Logical-effort estimate of the slowest edge
# ----------------------------------------------------------------------------

def wiring(mag_folder, folder):
    """Extracted capacitance of each net, fF, coupling counted on both nets."""
    script = folder / "wiring.tcl"
    script.write_text(f"load dout_latch\nextract all\next2spice cthresh 0\next2spice -o {folder}/wiring.spice\n"
                      "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                   cwd=mag_folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    total = {}
    for one, other, value in re.findall(r"(?m)^C\S* (\S+) (\S+) ([0-9.e+-]+)f", (folder / "wiring.spice").read_text()):
        for net in (one.upper(), other.upper()):
            total[net] = total.get(net, 0.0) + float(value)
    return total


def unit_inverter(folder):
    """Time unit (ps), parasitic delay and input capacitance (fF) of the unit inverter at tt."""
    deck = folder / "unit_inverter.sp"
    deck.write_text(f"unit inverter at tt\n.lib {sky130.model_library()} tt\n.temp 27\n.include {UNIT}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(fanout_\w+) = (\S+)", done.stdout)}
    one, four, loaded = found["fanout_1_ps"], found["fanout_4_ps"], found["fanout_1_10ff_ps"]
    tau = (four - one) / 3
    return tau, one / tau - 1, tau * 10 / (loaded - one)


def estimate(table, tau, parasitic, inverter_ff, wires):
    """QB rising through one input pull-up, then DOUT falling through the driver's stack."""
    latch = {key: value / 1000 for key, value in table["dout_latch"].items()}
    per_um = inverter_ff / (1 + GAMMA)
    latch_gate = latch["latch_pull_up_width"] + latch["latch_pull_down_width"]
    driver_gate = latch["driver_pull_up_width"] + latch["driver_pull_down_width"]

    # Count each stage's load and its own drains in inputs of the inverter
    # that drives as the stage does. A gate's output diffusions are as wide
    # as its gate pair, since the two pull-ups share one diffusion.
    reference = latch["latch_pull_up_width"] * (1 + 1 / GAMMA)
    load = latch_gate + driver_gate + wires["QB"] / per_um
    first = tau * (load + parasitic * latch_gate) / reference
    reference = latch["driver_pull_down_width"] / 2 * (1 + GAMMA)
    load = (LOAD_FF + wires["DOUT"]) / per_um
    second = tau * (load + parasitic * driver_gate) / reference
    return first, second


def test_estimate_is_within_the_band_of_the_bench(tmp_path, built, table):
    # recorded by: signoff sim signoff/sram_sky130.toml latch_hold --corner tt
    line = next(line for line in RECORD.read_text().splitlines() if line.startswith("latch_hold tt vdd=1.8:"))
    simulated = float(re.search(r"dout_delay_ps=(\S+)", line)[1])
    first, second = estimate(table, *unit_inverter(tmp_path), wiring(built / "mag", built))
    assert 0.7 <= simulated / (first + second) <= 1.4, (first, second, simulated)
