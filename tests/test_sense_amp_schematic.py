# ----------------------------------------------------------------------------
# test_sense_amp_schematic.py : sense-amp netlist and its bench decks
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from pathlib import Path

import pytest

from test_xschem import devices
from yertime import xschem
from yertime.kits import sizes, sky130
from yertime.measure import offset, resolve

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram_sky130.toml"

# transistors: drain gate source bulk, device, sizes key
SENSE_AMP = {
    "tail":       ("TAIL SAE  VSS  VSS", "nfet", "tail"),
    "input_blb":  ("X    BLB  TAIL VSS", "nfet", "input_blb"),
    "input_bl":   ("Y    BL   TAIL VSS", "nfet", "input_bl"),
    "latch_n_a":  ("OUT  OUTB X    VSS", "nfet", "latch_n"),
    "latch_n_b":  ("OUTB OUT  Y    VSS", "nfet", "latch_n"),
    "latch_p_a":  ("OUT  OUTB VDD  VDD", "pfet", "latch_p"),
    "latch_p_b":  ("OUTB OUT  VDD  VDD", "pfet", "latch_p"),
    "reset_out":  ("OUT  SAE  VDD  VDD", "pfet", "reset_output"),
    "reset_outb": ("OUTB SAE  VDD  VDD", "pfet", "reset_output"),
    "reset_x":    ("X    SAE  VDD  VDD", "pfet", "reset_inner"),
    "reset_y":    ("Y    SAE  VDD  VDD", "pfet", "reset_inner"),
}

# matched pairs, device a and device b
PAIRS = (("input_blb", "input_bl"), ("latch_p_a", "latch_p_b"), ("latch_n_a", "latch_n_b"),
         ("reset_out", "reset_outb"), ("reset_x", "reset_y"))

# bench: data file that its control block writes
BENCHES = {"sa_offset": offset.RECORD, "sa_resolve": resolve.TRANSIENT}


def netlist(tmp_path, table, name="sense_amp", kind="cell"):
    kit_tcl = tmp_path / "kit.tcl"
    kit_tcl.write_text(sizes.kit_tcl("sky130", table))
    os.environ.setdefault("HOME", str(tmp_path))
    place = {"cell": "cells", "bench": "benches"}[kind]
    out = tmp_path / f"{name}.spice"
    xschem.netlist(ROOT / "xschem" / place / f"{name}.sch", kind, out, tmp_path / "xschem" / name, kit_tcl)
    return out.read_text()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("sense_amp"), sizes.load("sky130"))


def test_ports_follow_the_configuration(built):
    config = tomllib.loads(CONFIG.read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "sense_amp")
    assert ports == "BL BLB SAE OUT OUTB VDD VSS"
    assert re.findall(r"(?m)^\.subckt .*$", built) == [f".subckt sense_amp {ports}"]
    assert "sense_amp" in config["library"]["cells"]


def test_devices_and_sizes(built):
    table = sizes.load("sky130")["sense_amp"]
    found = devices(built)
    assert set(found) == set(SENSE_AMP)
    for name, (nodes, kind, size) in SENSE_AMP.items():
        pins, model, parameters = found[name]
        assert pins == nodes.split(), name
        assert model == sky130.DEVICES[kind], name
        assert float(parameters["W"]) == pytest.approx(table[f"{size}_width"] / 1000), name
        assert float(parameters["L"]) == pytest.approx(table[f"{size}_length"] / 1000), name
        assert set(parameters) == {"W", "L", "nf"} and parameters["nf"] == "1", name


def test_pairs_are_equal(built):
    found = devices(built)
    for first, second in PAIRS:
        assert found[first][1:] == found[second][1:], (first, second)


def test_one_input_device_widened(tmp_path):
    # the sizes table moves one input device alone, as the fault sa_input_4x does
    table = sizes.load("sky130")
    table["sense_amp"]["input_blb_width"] *= 4
    found = devices(netlist(tmp_path, table))
    plain = sizes.load("sky130")["sense_amp"]
    assert float(found["input_blb"][2]["W"]) == pytest.approx(4 * plain["input_blb_width"] / 1000)
    assert float(found["input_bl"][2]["W"]) == pytest.approx(plain["input_bl_width"] / 1000)


def test_committed_table_holds_equal_pairs():
    table = sizes.load("sky130")["sense_amp"]
    for key in ("width", "length"):
        assert table[f"input_bl_{key}"] == table[f"input_blb_{key}"]


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_deck(tmp_path, bench):
    text = netlist(tmp_path, sizes.load("sky130"), bench, "bench")
    lines = [line.strip() for line in text.split("\n")]
    assert lines[0], "no title line"
    assert "Vdd vdd 0 {vdd}" in lines
    assert not [line for line in lines if re.match(r"(?i)\.(lib|inc|temp)", line)]
    assert [line for line in lines if line.startswith("x")] == ["xdut bl blb sae out outb vdd 0 sense_amp"]
    assert "Cout out 0 16f m=1" in lines and "Coutb outb 0 16f m=1" in lines
    assert "Vsae sae 0 pulse(0 {vdd} 200p 20p 20p 10n 20n)" in lines
    assert any(BENCHES[bench] in line for line in lines)
    assert not [line for line in lines if re.match(r"(?i)(print|meas)\b", line)]
    assert text.split()[-1] == ".end"
