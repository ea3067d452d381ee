# ----------------------------------------------------------------------------
# test_xschem.py : netlists written from the xschem schematics
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yertime import xschem
from yertime.kits import sizes, sky130
from yertime.sizing import deck

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "xschem"
KIT   = "sky130"

# transistors of the bitcell: drain gate source bulk, device, sizes key
BITCELL = {
    "access_left":     ("BL  WL Q   VSS", "nfet", "access"),
    "pull_down_left":  ("Q   QB VSS VSS", "nfet", "pull_down"),
    "pull_up_left":    ("Q   QB VDD VDD", "pfet", "pull_up"),
    "access_right":    ("BLB WL QB  VSS", "nfet", "access"),
    "pull_down_right": ("QB  Q  VSS VSS", "nfet", "pull_down"),
    "pull_up_right":   ("QB  Q  VDD VDD", "pfet", "pull_up"),
}

# bench: bitcell instances, data file, columns
BENCHES = {
    "snm":          (4, "snm.txt",          5),
    "write_margin": (1, "write_margin.txt", 3),
}


def run(build, *extra, home=None, path=None):
    environment = dict(os.environ, HOME=str(home or Path(build) / "home"))
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, "-m", "yertime.xschem", "--kit", KIT, "--build", str(build), *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def write_kit(build, table):
    out = Path(build) / KIT / "kit.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes.kit_tcl(KIT, table))


def devices(text):
    """{instance: (nodes, model, {parameter: value})} of the X lines."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[0] != "X":
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0][1:]] = (nodes[:-1], nodes[-1], dict(word.split("=", 1) for word in words if "=" in word))
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    home = build / "home"
    write_kit(build, sizes.load(KIT))
    done = run(build, home=home)
    assert done.returncode == 0, done.stderr
    assert (home / ".xschem").is_dir()
    return build / KIT


@pytest.fixture(scope="module")
def parametric(tmp_path_factory):
    build = tmp_path_factory.mktemp("parametric")
    done = run(build, "--parametric")
    assert done.returncode == 0, done.stderr
    path = build / KIT / "netlist" / "param" / "bitcell.spice"
    assert done.stdout.split() == [str(path)]
    return path


def test_xschem_on_path():
    assert shutil.which("xschem"), "xschem is not on PATH"


def test_bitcell_ports(built):
    config = tomllib.loads((ROOT / "signoff" / "sram_sky130.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "bitcell")
    text = (built / "netlist" / "bitcell.spice").read_text()
    assert re.findall(r"(?m)^\.subckt .*$", text) == [f".subckt bitcell {ports}"]
    assert text.split()[-1] == ".ends"


def test_bitcell_devices(built):
    table = sizes.load(KIT)["bitcell"]
    found = devices((built / "netlist" / "bitcell.spice").read_text())
    assert set(found) == set(BITCELL)
    for name, (nodes, kind, size) in BITCELL.items():
        pins, model, parameters = found[name]
        assert pins == nodes.split(), name
        assert model == sky130.DEVICES[kind], name
        assert float(parameters["W"]) == pytest.approx(table[f"{size}_width"] / 1000), name
        assert float(parameters["L"]) == pytest.approx(table[f"{size}_length"] / 1000), name
        assert parameters["nf"] == "1", name


def own_multiplied(line):
    # m= stands only on the kit's devices, never on an own subcircuit
    words = [word for word in line.split() if "=" not in word]
    return (line[:1] in ("x", "X") and words[-1] not in sky130.DEVICES.values()
            and re.search(r"(?i)(^|\s)m\s*=", line) is not None)


@pytest.mark.parametrize("line, found", [
    ("Xoutput IOUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=8 mult=8", False),
    ("xr0c0 BL0 BLB0 WL0 VDD VSS bitcell m=2", True),
    ("xr0c0 BL0 BLB0 WL0 VDD VSS bitcell M = 2", True),
    ("xr0c0 BL0 BLB0 WL0 VDD VSS bitcell", False),
    ("", False),
])
def test_own_multiplier_found(line, found):
    assert own_multiplied(line) == found


def test_no_multiplier(built):
    netlists = sorted(built.glob("netlist/*.spice")) + sorted(built.glob("benches/*.spice"))
    assert len(netlists) == len(xschem.schematics())
    for path in netlists:
        for line in path.read_text().split("\n"):
            assert not own_multiplied(line), f"{path.name}: {line}"


def test_parametric_bitcell(built, parametric):
    text = parametric.read_text()
    plain = (built / "netlist" / "bitcell.spice").read_text()
    assert re.findall(r"(?m)^\.subckt .*$", text) == re.findall(r"(?m)^\.subckt .*$", plain)
    found = devices(text)
    assert set(found) == set(BITCELL)
    for name, (nodes, kind, size) in BITCELL.items():
        pins, model, parameters = found[name]
        assert pins == nodes.split(), name
        assert model == sky130.DEVICES[kind], name
        assert (parameters["W"], parameters["L"]) == (f"{{{size}_width}}", f"{{{size}_length}}"), name
        assert parameters["nf"] == "1", name


def test_parametric_bitcell_suits_the_sizing_deck(parametric):
    deck.check_netlist(sky130, parametric)


@pytest.mark.parametrize("line", [
    "Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 L={access_length} W=0.42 nf=1",
    "Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W={access_width} nf=1",
    "Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 W={access_width} nf=1",
])
def test_check_parametric_refuses(line):
    with pytest.raises(xschem.XschemError, match="no parameter name"):
        xschem.check_parametric(f"** title\n.subckt bitcell A\n{line}\n.ends\n", "bitcell")


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_deck(built, bench):
    instances, data, columns = BENCHES[bench]
    text = (built / "benches" / f"{bench}.spice").read_text()
    lines = [line.strip() for line in text.split("\n")]
    assert lines[0], "no title line"
    assert "Vdd vdd 0 {vdd}" in lines
    assert not [line for line in lines if re.match(r"(?i)\.(lib|inc|temp)", line)]
    assert len([line for line in lines if re.match(r"(?i)x\S+( \S+){5} bitcell$", line)]) == instances
    assert [line for line in lines if line.startswith(".nodeset ")]
    writes = [number for number, line in enumerate(lines) if line.startswith("wrdata ")]
    assert len(writes) == 1
    words = lines[writes[0]].split()
    assert words[1] == data and len(words) - 2 == columns - 1
    assert lines.index("set wr_singlescale") < writes[0] and lines.index("set wr_vecnames") < writes[0]
    assert text.split()[-1] == ".end"


def test_sizes_come_from_kit(tmp_path):
    table = sizes.load(KIT)
    table["bitcell"]["pull_down_width"] = 777
    write_kit(tmp_path, table)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = devices((tmp_path / KIT / "netlist" / "bitcell.spice").read_text())
    assert found["pull_down_left"][2]["W"] == "0.777"


def test_missing_size_fails(tmp_path):
    table = sizes.load(KIT)
    del table["bitcell"]["pull_up_width"]
    write_kit(tmp_path, table)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "tcleval() failed" in done.stderr
    assert not (tmp_path / KIT / "netlist" / "bitcell.spice").exists()


def test_user_folder_made(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert xschem.user_folder() == tmp_path / "home" / ".xschem"
    assert (tmp_path / "home" / ".xschem").is_dir()


def test_missing_kit_tcl_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "kit.tcl is missing" in done.stderr


def test_missing_xschem_fails(tmp_path):
    write_kit(tmp_path, sizes.load(KIT))
    empty = tmp_path / "bin"
    empty.mkdir()
    done = run(tmp_path, path=empty)
    assert done.returncode != 0
    assert "xschem is not on PATH" in done.stderr


def test_missing_symbol_fails(tmp_path):
    write_kit(tmp_path, sizes.load(KIT))
    done = run(tmp_path, "--source", str(CASES))
    assert done.returncode != 0
    assert "Symbol not found: cells/absent.sym" in done.stderr


@pytest.mark.parametrize("kind, text", [
    ("cell",  "** title\n.subckt other A\n.ends\n"),
    ("cell",  "** title\n.subckt bitcell A\n"),
    ("cell",  "** title\n.subckt bitcell A\nX1 A ? nf=1\n.ends\n"),
    ("bench", "** title\nVdd vdd 0 {vdd}\n"),
    ("bench", "\nVdd vdd 0 {vdd}\n.end\n"),
])
def test_check_refuses(kind, text):
    with pytest.raises(xschem.XschemError):
        xschem.check(text, kind, "bitcell")


def test_open_pin_fails(tmp_path):
    # a bench that leaves the wordline pin of a bitcell unlabelled
    write_kit(tmp_path, sizes.load(KIT))
    done = run(tmp_path, "--source", str(CASES / "open_pin"))
    assert done.returncode != 0
    assert "open_pin: xschem failed: Error: undriven node" in done.stderr


def test_symbol_pins_give_centres_in_order(tmp_path):
    symbol = tmp_path / "part.sym"
    symbol.write_text("v {xschem version=3.4.7 file_version=1.2}\n"
                      "B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=in}\n"
                      "B 5 77.5 17.5 82.5 22.5 {name=A}\n")
    assert xschem.symbol_pins(symbol) == [("B", -80, -20, "in"), ("A", 80, 20, "")]


def test_symbol_pins_of_a_missing_symbol_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        xschem.symbol_pins(tmp_path / "none.sym")
