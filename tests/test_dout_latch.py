# ----------------------------------------------------------------------------
# test_dout_latch.py : output latch ports, pitch, bench and extracted latch
# ----------------------------------------------------------------------------

import copy
import csv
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
IDEAL  = CASES / "ideal_latch.spice"
RECORD = CASES / "latch_hold_tt.csv"

# unit inverter of the estimate: PMOS width over NMOS width, and the bench's load
GAMMA   = 2.6
LOAD_FF = 20.0

# output of each OAI21: its input and its feedback
GATES = {"Q": ("OUTB", "QB"), "QB": ("OUT", "Q"), "DOUT": ("OUTB", "DOUTB"), "DOUTB": ("OUT", "Q")}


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
    assert tuple(cell.port_names()) == dout_latch.PORTS == ("OUT", "OUTB", "SAE", "DOUT", "VDD", "VSS")
    ports = {port.name: port for port in cell.ports}
    height = cell.outline.height
    assert ports["OUT"].box.top == ports["OUTB"].box.top == height
    assert ports["OUT"].box.right < ports["OUTB"].box.left
    assert ports["DOUT"].box.bottom == 0
    assert {name: ports[name].layer for name in ("OUT", "OUTB", "SAE", "DOUT")} == dict.fromkeys(
        ("OUT", "OUTB", "SAE", "DOUT"), "second_metal")
    assert (ports["VDD"].use, ports["VSS"].use) == ("power", "ground")
    assert ports["VDD"].box.width == ports["VSS"].box.width == cell.outline.width
    assert height - ports["VDD"].box.top <= sky130.RULES["m1.2"] // 2 and ports["VSS"].box.bottom == 0


def test_sae_crosses_the_whole_width(table):
    cell = dout_latch.layout(sky130, table)
    sae = next(port.box for port in cell.ports if port.name == "SAE")
    assert (sae.left, sae.right) == (0, cell.outline.width)
    assert any(box.left <= 0 and box.right >= cell.outline.width and box.bottom <= sae.bottom
               and box.top >= sae.top for box in cell.shapes("second_metal"))


def test_top_edge_holds_only_the_input_pins(table):
    # The sense amp abuts above, with its own second metal 0.615 um up.
    cell = dout_latch.layout(sky130, table)
    height = cell.outline.height
    pins = [port.box for port in cell.ports if port.name in ("OUT", "OUTB")]
    near = [box for box in cell.shapes("second_metal") if box.top > height - sky130.RULES["m2.2"]]
    assert near and all(any(pin.left <= box.left and box.right <= pin.right for pin in pins) for box in near)


def test_inner_nets_are_labelled(table):
    cell = dout_latch.layout(sky130, table)
    assert sorted(label.name for label in cell.labels) == ["DOUTB", "Q", "QB", "SAE_B"]


def test_width_is_two_bitcell_columns(table):
    plan = dout_latch.plan(sky130, table)
    assert plan.width == 2 * bitcell.plan(sky130, table).width == plan.outline.width == 11380
    wider = resized(table, "bitcell", pull_down_width=1200)
    assert bitcell.plan(sky130, wider).width > bitcell.plan(sky130, table).width
    assert dout_latch.plan(sky130, wider).width == 2 * bitcell.plan(sky130, wider).width


def test_devices_follow_the_sizes_table(table):
    plan = dout_latch.plan(sky130, resized(table, "dout_latch", driver_pull_down_width=3500,
                                           latch_feedback_up_width=1200))
    sized = {part.name: (part.nmos.width, part.nmos_feedback.width, part.pmos.width, part.pmos_feedback.width)
             for part in plan.columns}
    assert sized == {"reset": (1000, 1000, 2500, 1200), "balance": (3500, 3500, 6000, 700),
                     "drive": (3500, 3500, 6000, 700), "set": (1000, 1000, 2500, 1200)}
    assert (plan.inverter.nmos.width, plan.inverter.pmos.width) == (3000, 2000)
    assert all(shape.top <= plan.height for part in plan.columns for _, shape in part.pmos.shapes)


def test_gates_mirror_about_the_centre(table):
    plan = dout_latch.plan(sky130, table)
    columns = {part.name: part for part in plan.columns}
    for left, right in (("reset", "set"), ("balance", "drive")):
        assert columns[left].riser.mirror_x(plan.width // 2) == columns[right].riser
        assert columns[left].link.mirror_x(plan.width // 2) == columns[right].link


def test_long_devices_are_refused(table):
    with pytest.raises(LayoutError, match="more than the 11380 nm cell"):
        dout_latch.plan(sky130, resized(table, "dout_latch", driver_pull_down_length=500,
                                        driver_pull_up_length=500))


def test_narrow_pull_downs_are_refused(table):
    # the pair carries its stack and its output on second metal, and needs three slots
    with pytest.raises(LayoutError, match="contact slots"):
        dout_latch.plan(sky130, resized(table, "dout_latch", latch_pull_down_width=800))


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


def touching(devices, kind, net):
    """Gate and far terminal of each device of a kind with a channel terminal on net."""
    return sorted((gate, source if drain == net else drain) for found, drain, gate, source, _ in devices
                  if found == kind and net in (drain, source))


def test_extraction_counts_the_devices(devices):
    kinds = [device[0] for device in devices]
    assert (kinds.count("nfet"), kinds.count("pfet")) == (13, 13)


def test_bodies_sit_on_the_rails(devices):
    assert all(bulk == ("VDD" if kind == "pfet" else "VSS") for kind, *_, bulk in devices)


def test_sae_b_is_the_inverse_of_sae(devices):
    assert touching(devices, "nfet", "SAE_B") == [("SAE", "VSS")]
    assert touching(devices, "pfet", "SAE_B") == [("SAE", "VDD")]
    gated = [device for device in devices if device[2] == "SAE_B"]
    assert [kind for kind, *_ in gated].count("nfet") == [kind for kind, *_ in gated].count("pfet") == 4


@pytest.mark.parametrize("output", GATES)
def test_each_output_is_an_oai21(devices, output):
    input_net, feedback = GATES[output]

    # pull-up: the feedback device to VDD, the input device into a chain
    ups = touching(devices, "pfet", output)
    assert [gate for gate, _ in ups] == sorted((input_net, feedback))
    assert dict(ups)[feedback] == "VDD"
    chain = dict(ups)[input_net]
    assert touching(devices, "pfet", chain) == [(input_net, output), ("SAE_B", "VDD")]

    # pull-down: input and enable devices to one stack, the feedback device below it
    downs = touching(devices, "nfet", output)
    assert [gate for gate, _ in downs] == sorted((input_net, "SAE_B"))
    stacks = {far for _, far in downs}
    assert len(stacks) == 1 and not stacks & {"VSS", "VDD"}
    stack = stacks.pop()
    assert [(gate, far) for gate, far in touching(devices, "nfet", stack) if far != output] == [(feedback, "VSS")]


def test_the_latch_nodes_cross_couple(devices):
    # Q gates the devices that make QB, and the reverse, so the pair holds
    assert "Q" in [gate for gate, _ in touching(devices, "pfet", "QB")]
    assert "QB" in [gate for gate, _ in touching(devices, "pfet", "Q")]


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
    assert len(lines) == 26 and not any(word.startswith("m=") for words in lines for word in words)
    latch = table["dout_latch"]
    for words in lines:
        name, size = words[0][1:], dict(word.split("=") for word in words if "=" in word)
        gate, side, *role = name.split("_")
        if gate == "inverter":
            key = f"inverter_pull_{side}"
        else:
            group = "driver" if gate in ("balance", "drive") else "latch"
            key = f"{group}_feedback_up" if (side, *role) == ("up", "feedback") else f"{group}_pull_{side}"
        assert float(size["W"]) * 1000 == pytest.approx(latch[f"{key}_width"]), name
        assert float(size["L"]) * 1000 == pytest.approx(latch[f"{key}_length"]), name


# ----------------------------------------------------------------------------
# Bench measures, on an ideal latch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory, table):
    """The latch_hold deck without its latch."""
    folder = tmp_path_factory.mktemp("latch_hold")
    kit_tcl = folder / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", table))
    os.environ.setdefault("HOME", str(folder))
    out = folder / "latch_hold.spice"
    xschem.netlist(ROOT / "xschem" / "benches" / "latch_hold.sch", "bench", out, folder / "xschem", kit_tcl)
    text = out.read_text()
    start = text.index(".subckt dout_latch")
    return text[:start] + text[text.index(".ends", start) + len(".ends"):]


def measured(bench, folder, parameters=""):
    deck = folder / "latch_hold_ideal.sp"
    deck.write_text(f"latch_hold on an ideal latch\n.param vdd=1.8\n.include {IDEAL}\n"
                    + bench.replace(" dout_latch\n", f" dout_latch {parameters}\n"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def test_ideal_latch_holds_and_is_timed(bench, tmp_path):
    found = measured(bench, tmp_path)
    assert found["held_errors"] == 0
    assert 100 < found["dout_delay_ps"] < 130


def test_latch_that_follows_writes_fails(bench, tmp_path):
    # every write-through flips it, as the NAND latch without SAE did
    found = measured(bench, tmp_path, "gated=0")
    assert found["held_errors"] == 20 and "dout_delay_ps" not in found


def test_dout_that_follows_a_write_for_its_length_fails(bench, tmp_path):
    # the state holds, so only the three write-through windows of each latch count
    found = measured(bench, tmp_path, "through=1")
    assert found["held_errors"] == 6 and "dout_delay_ps" not in found


@pytest.mark.parametrize("level, printed", [(0.91, True), (0.89, False)])
def test_a_high_level_under_0_9_vdd_prints_nothing(bench, tmp_path, level, printed):
    found = measured(bench, tmp_path, f"level={level}")
    assert ("held_errors" in found) == printed
    if printed:
        assert found["held_errors"] == 0


@pytest.mark.parametrize("rise, fall", [("7.2k", "10.8k"), ("10.8k", "7.2k")])
def test_delay_is_the_slowest_edge(bench, tmp_path, rise, fall):
    found = measured(bench, tmp_path, f"rise_ohm={rise} fall_ohm={fall}")
    edges = [found[name] for name in ("rise_true", "fall_true", "fall_reverse", "rise_reverse")]
    assert found["dout_delay_ps"] == pytest.approx(1e12 * max(edges), rel=1e-4)
    slow = [1e12 * found[name] for name in (("fall_true", "fall_reverse") if fall == "10.8k"
                                            else ("rise_true", "rise_reverse"))]
    assert min(slow) > 1.3 * 1e12 * min(edges)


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
    """DOUTB rising through the balance chain, then DOUT falling through the driver's stack."""
    driver = {key[len("driver_"):]: value / 1000 for key, value in table["dout_latch"].items()
              if key.startswith("driver_")}
    per_um = inverter_ff / (1 + GAMMA)

    # Count each stage's load and its own drains in inputs of the inverter
    # that drives as the stage does. Each output has the two end diffusions
    # of its NMOS pair, the end of its PMOS chain and its feedback PMOS.
    drains = 2 * driver["pull_down_width"] + driver["pull_up_width"] + driver["feedback_up_width"]
    reference = driver["pull_up_width"] / 2 * (1 + 1 / GAMMA)
    load = driver["pull_down_width"] + driver["feedback_up_width"] + wires["DOUTB"] / per_um
    first = tau * (load + parasitic * drains) / reference
    reference = driver["pull_down_width"] / 2 * (1 + GAMMA)
    load = (LOAD_FF + wires["DOUT"]) / per_um
    second = tau * (load + parasitic * drains) / reference
    return first, second


def recorded_delay(path, where):
    rows = [row for row in csv.DictReader(path.open()) if row["row"] == "latch_delay" and row["where"] == where]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} latch_delay rows at {where}")
    return float(rows[0]["value"])


def test_recorded_delay_is_read_by_its_point(tmp_path):
    assert recorded_delay(RECORD, "tt vdd=1.8") == pytest.approx(117.0749)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nlatch_errors,tt vdd=1.8,0.0,,layout\n")
    with pytest.raises(ValueError, match="0 latch_delay rows"):
        recorded_delay(garbled, "tt vdd=1.8")


def test_estimate_is_within_the_band_of_the_bench(tmp_path, built, table):
    # recorded by: signoff sim signoff/sram_sky130.toml latch_hold --corner tt (spec/values.csv)
    simulated = recorded_delay(RECORD, "tt vdd=1.8")
    first, second = estimate(table, *unit_inverter(tmp_path), wiring(built / "mag", built))
    assert 0.7 <= simulated / (first + second) <= 1.4, (first, second, simulated)
