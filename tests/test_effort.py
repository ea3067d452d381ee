# ----------------------------------------------------------------------------
# test_effort.py : logical-effort model, fo4 figures and net loads
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from yertime.kits import sizes
from yertime.sizing import effort
from yertime.sizing.effort import EffortError, Unit

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "effort"
OUT   = "build/timing/test_fo4"

# sums of the case files, added by hand from their lines
WL1_WIRE_FF    = 11.64975
WL1_GATE_UM    = 12 * 0.42
UNIT_INPUT_FF  = 0.07445 + 0.35427 + 0.05011
UNIT_FIGURES   = {"tau_ps": 20.536895, "fo4_ps": 98.01344, "p_inv": 0.7725539815, "input_ff": 2.3813561111}


@pytest.fixture
def unit():
    # round figures for the hand calculations
    return Unit(tau_ps=20.0, parasitic=0.8, input_ff=2.0, input_wire_ff=0.5, nmos_width=420, pmos_width=1050)


def close(value, reference, share=1e-9):
    return abs(value - reference) <= share * abs(reference)


# ----------------------------------------------------------------------------
# Logical effort
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, expected", [("inverter", 1), ("nand2", 4 / 3), ("nand3", 5 / 3), ("nor2", 5 / 3)])
def test_logical_effort_at_ratio_two(gate, expected):
    assert close(effort.logical_effort(gate, 2.0), expected)


@pytest.mark.parametrize("gate, expected", [("inverter", 1), ("nand2", 9 / 7), ("nand3", 11 / 7), ("nor2", 12 / 7)])
def test_logical_effort_at_the_kit_ratio(gate, expected):
    table = sizes.load("sky130")["fo4_inverter"]
    ratio = table["pull_up_width"] / table["pull_down_width"]
    assert ratio == 2.5
    assert close(effort.logical_effort(gate, ratio), expected)


def test_parasitic_delay_grows_with_inputs():
    assert [effort.parasitic_delay(gate, 0.8) for gate in ("inverter", "nand2", "nand3", "nor2")] == \
        pytest.approx([0.8, 1.6, 2.4, 1.6])


def test_unknown_gate_fails():
    with pytest.raises(EffortError, match="none of"):
        effort.logical_effort("xor2", 2.0)


@pytest.mark.parametrize("path_effort, stages", [
    (1.0, 1), (0.1, 1),
    (4 ** 1.5 * (1 - 1e-6), 1), (4 ** 1.5 * (1 + 1e-6), 2),
    (4 ** 2.5 * (1 - 1e-6), 2), (4 ** 2.5 * (1 + 1e-6), 3),
])
def test_stage_count_just_either_side_of_each_half(path_effort, stages):
    assert effort.stage_count(path_effort) == stages


def test_stage_count_rounds_a_half_up():
    assert effort.stage_count(4 ** 2.5) == 3


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

def test_chain_of_one_stage(unit):
    chain = effort.size_chain(6.0, 2.0, unit)
    assert len(chain.stages) == 1
    stage = chain.stages[0]
    assert close(chain.stage_effort, 3.0)
    assert close(stage.drive, 1.0)
    assert (stage.nmos_width, stage.pmos_width) == (420, 1050)
    assert close(chain.delay_ps, 20.0 * (3.0 + 0.8))


def test_load_smaller_than_the_input(unit):
    chain = effort.size_chain(1.0, 2.0, unit)
    assert len(chain.stages) == 1
    assert close(chain.stage_effort, 0.5)
    assert close(chain.delay_ps, 20.0 * (0.5 + 0.8))
    assert chain.delay_ps < unit.tau_ps * (1 + unit.parasitic)


def test_two_stage_chain_against_the_hand_calculation(unit):
    # F = 40 / 2 = 20, N = round(2.16) = 2, f = 4.47, D = 2 x 20 x (4.47 + 0.8)
    hand_delay_ps, hand_second_input_ff = 210.9, 8.94
    chain = effort.size_chain(40.0, 2.0, unit)
    assert len(chain.stages) == 2
    assert abs(chain.delay_ps / hand_delay_ps - 1) < 0.05
    assert abs(chain.stages[1].input_ff / hand_second_input_ff - 1) < 0.05
    assert close(chain.stages[0].input_ff, 2.0)


def test_nand_first_chain_against_the_hand_calculation(unit):
    # g = 9/7, F = 1.29 x 16 = 20.6, N = 2, f = 4.54, D = 20 x (2 x 4.54 + 1.6 + 0.8)
    hand_delay_ps = 229.6
    chain = effort.size_chain(32.0, 2.0, unit, first="nand2")
    assert [stage.gate for stage in chain.stages] == ["nand2", "inverter"]
    assert abs(chain.delay_ps / hand_delay_ps - 1) < 0.05
    nand = chain.stages[0]
    # two NMOS in series at twice the width, for the drive of 0.78 units
    assert abs(nand.drive - 7 / 9) < 0.01
    assert nand.nmos_width == 655 and nand.pmos_width == 820


def test_fixed_stage_count_keeps_the_polarity(unit):
    # F = 1.29 x 4 = 5.14 rounds to one stage, an AND needs two: f = 2.27
    free = effort.size_chain(8.0, 2.0, unit, first="nand2")
    fixed = effort.size_chain(8.0, 2.0, unit, first="nand2", stages=2)
    assert len(free.stages) == 1 and len(fixed.stages) == 2
    assert close(fixed.stage_effort, math.sqrt(9 / 7 * 4))
    assert close(fixed.delay_ps, 20.0 * (2 * math.sqrt(9 / 7 * 4) + 1.6 + 0.8))


@pytest.mark.parametrize("stages", [0, -1, 1.5, True])
def test_stage_count_of_no_whole_number_fails(unit, stages):
    with pytest.raises(EffortError, match="stage count"):
        effort.size_chain(8.0, 2.0, unit, stages=stages)


def test_stage_widths_on_the_grid(unit):
    for stage in effort.size_chain(77.0, 2.0, unit).stages:
        assert stage.nmos_width % 5 == 0 and stage.pmos_width % 5 == 0


@pytest.mark.parametrize("load", [0.0, -1.0, math.nan, math.inf, None, "12", True])
def test_missing_or_garbled_load_fails(unit, load):
    with pytest.raises(EffortError, match="not a positive"):
        effort.size_chain(load, 2.0, unit)


@pytest.mark.parametrize("source", [0.0, math.nan, None])
def test_missing_input_capacitance_fails(unit, source):
    with pytest.raises(EffortError, match="not a positive"):
        effort.size_chain(10.0, source, unit)


# ----------------------------------------------------------------------------
# fo4 figures
# ----------------------------------------------------------------------------

def test_fo4_figures_of_the_run():
    figures = effort.read_fo4(CASES / "fo4_run.txt")
    assert figures == pytest.approx(UNIT_FIGURES)


def test_fo4_figures_agree_with_tau_and_p():
    figures = effort.read_fo4(CASES / "fo4_run.txt")
    assert close(figures["tau_ps"] * (4 + figures["p_inv"]), figures["fo4_ps"], 1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("tau_ps = 2.0536895000e+01\n", "", "no tau_ps"),
    ("input_ff = 2.3813561111e+00\n", "", "no input_ff"),
    ("tau_ps = 2.0536895000e+01", "tau_ps = 2x.05e+01", "not a number"),
    ("p_inv = 7.7255398150e-01", "p_inv = -7.7255398150e-01", "negative"),
    ("tau_ps = 2.0536895000e+01", "tau_ps = 0", "not a positive"),
    ("fo4_ps = 9.8013440000e+01\n", "fo4_ps = 9.8013440000e+01\nfo4_ps = 97\n", "printed twice"),
])
def test_missing_or_garbled_fo4_figure_fails(tmp_path, old, new, message):
    text = (CASES / "fo4_run.txt").read_text()
    assert old in text
    path = tmp_path / "run.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(EffortError, match=message):
        effort.read_fo4(path)


def test_missing_fo4_run_fails(tmp_path):
    with pytest.raises(EffortError, match="signoff sim"):
        effort.read_fo4(tmp_path / "run.txt")


def test_fit_of_a_straight_line():
    tau, parasitic = effort.fit([(1, 36.0), (2, 56.0), (4, 96.0), (6, 136.0)])
    assert close(tau, 20.0) and close(parasitic, 0.8)


def test_fit_of_two_fan_outs_is_the_bench_arithmetic():
    figures = effort.read_fo4(CASES / "fo4_run.txt")
    fo1_ps = figures["tau_ps"] * (1 + figures["p_inv"])
    tau, parasitic = effort.fit([(4, figures["fo4_ps"]), (1, fo1_ps)])
    assert close(tau, figures["tau_ps"], 1e-6) and close(parasitic, figures["p_inv"], 1e-6)


@pytest.mark.parametrize("delays, message", [
    ([(4, 98.0), (4, 97.0)], "two fan-outs"),
    ([(1, 98.0), (4, 36.0)], "falls with fan-out"),
    ([(1, 36.0), (4, math.nan)], "not a positive"),
])
def test_fit_without_two_rising_points_fails(delays, message):
    with pytest.raises(EffortError, match=message):
        effort.fit(delays)


# ----------------------------------------------------------------------------
# Loads of extracted nets
# ----------------------------------------------------------------------------

def test_wordline_load_of_the_array():
    load = effort.read_net(CASES / "tiled_array_wl1.spice", "WL1")
    assert close(load.wire_ff, WL1_WIRE_FF, 1e-6)
    assert load.gates == 12 and close(load.gate_um, WL1_GATE_UM)
    assert close(effort.net_capacitance(CASES / "tiled_array_wl1.spice", "WL1", 1.5),
                 WL1_WIRE_FF + 1.5 * WL1_GATE_UM, 1e-6)


def test_net_names_in_either_case():
    upper = effort.read_net(CASES / "tiled_array_wl1.spice", "WL1")
    assert effort.read_net(CASES / "tiled_array_wl1.spice", "wl1") == \
        effort.NetLoad("wl1", upper.wire_ff, upper.gates, upper.gate_um)


def test_row_load_scales_per_cell():
    load = effort.read_net(CASES / "tiled_array_wl1.spice", "WL1")
    cells, row = effort.row_load(load, 10)
    assert cells == 6
    assert close(row.wire_ff, WL1_WIRE_FF * 10 / 6, 1e-6) and close(row.gate_um, WL1_GATE_UM * 10 / 6)


@pytest.mark.parametrize("columns", [0, -2, 2.5, True])
def test_row_of_no_whole_column_count_fails(columns):
    load = effort.read_net(CASES / "tiled_array_wl1.spice", "WL1")
    with pytest.raises(EffortError, match="column count"):
        effort.row_load(load, columns)


def test_odd_gate_count_fails():
    with pytest.raises(EffortError, match="gates, not 2 a cell"):
        effort.row_load(effort.NetLoad("WL1", 1.0, 11, 4.62), 10)


def test_unit_gate_capacitance_leaves_out_its_wiring():
    wire = effort.read_net(CASES / "fo4_inverter.spice", "A").wire_ff
    assert close(wire, UNIT_INPUT_FF, 1e-6)
    unit = effort.unit_from(UNIT_FIGURES, sizes.load("sky130"), wire)
    assert close(unit.gate_ff_per_um, (UNIT_FIGURES["input_ff"] - UNIT_INPUT_FF) / 1.47, 1e-6)


def test_unit_wiring_as_large_as_its_input_fails():
    with pytest.raises(EffortError, match="no less than the input"):
        Unit(tau_ps=20.0, parasitic=0.8, input_ff=2.0, input_wire_ff=2.0, nmos_width=420,
             pmos_width=1050).gate_ff_per_um


@pytest.mark.parametrize("old, new, message", [
    ("Cw264 VSS WL1 8.6228e-15", "Cw264 VSS WL1 8.62x28e-15", "is not read"),
    ("Cw264 VSS WL1 8.6228e-15", "Cw264 VSS WL1", "without two nets"),
    ("Cw264 VSS WL1 8.6228e-15", "Cw264 VSS WL1 -8.6228e-15", "is not read"),
    ("w=0.42 l=0.15\n", "l=0.15\n", "no width"),
    ("w=0.42 l=0.15\n", "w=0.4z2 l=0.15\n", "not a number"),
    ("Cw264 VSS WL1 8.6228e-15", "R1 VSS WL1 10", "a resistor"),
    (".ends tiled_array", ".ends tiled_array\n.subckt other A B\n.ends other", "second subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "tiled_array_wl1.spice").read_text()
    assert old in text
    path = tmp_path / "tiled_array.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(EffortError, match=message):
        effort.read_net(path, "WL1")


def test_net_not_in_the_netlist_fails():
    with pytest.raises(EffortError, match="no capacitor and no gate on WL7"):
        effort.read_net(CASES / "tiled_array_wl1.spice", "WL7")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EffortError, match="no extracted netlist"):
        effort.read_net(tmp_path / "tiled_array.spice", "WL1")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_sizes_the_wordline_driver(capsys):
    status = effort.main(["--kit", "sky130", "--fo4", str(CASES / "fo4_run.txt"),
                          "--unit", str(CASES / "fo4_inverter.spice"),
                          "--netlist", str(CASES / "tiled_array_wl1.spice"), "--net", "WL1", "--columns", "10"])
    text = capsys.readouterr().out
    assert status == 0, text
    assert "WL1, 12 gates over 6 cells" in text
    assert "2 stages" in text and "| 1 | nand2 |" in text and "| 2 | inverter |" in text


def test_command_with_a_garbled_run_fails(tmp_path, capsys):
    path = tmp_path / "run.txt"
    path.write_text("tau_ps = 20\n")
    status = effort.main(["--kit", "sky130", "--fo4", str(path), "--unit", str(CASES / "fo4_inverter.spice"),
                          "--netlist", str(CASES / "tiled_array_wl1.spice"), "--net", "WL1", "--columns", "10"])
    assert status == 2
    assert "no fo4_ps" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.stdout


def test_fo4_bench_of_the_schematic():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    run(["signoff", "sim", "signoff/sram_sky130.toml", "fo4", "--corner", "tt", "--schematic", "-j", "1",
         "--out", OUT])
    log = ROOT / OUT / "spec" / "fo4" / "tt" / "run.log"
    figures = effort.read_fo4(log)
    text = log.read_text()
    rise, fall = (float(text.split(f"fo4_{edge}_ps = ")[1].split()[0]) for edge in ("rise", "fall"))
    assert close(figures["tau_ps"] * (4 + figures["p_inv"]), figures["fo4_ps"], 1e-6)
    assert abs(rise / fall - 1) < 0.1
    assert 0 < figures["p_inv"] < 4 and figures["input_ff"] > 0
