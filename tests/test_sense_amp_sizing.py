# ----------------------------------------------------------------------------
# test_sense_amp_sizing.py : sense-amp offset estimate and size choice
# ----------------------------------------------------------------------------

import csv
import math
import os
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from test_pelgrom import run
from yertime.kits import sizes as sizes_table
from yertime.kits import sky130
from yertime.sizing import limits, pelgrom
from yertime.sizing import sense_amp as sizing
from yertime.sizing.deck import DONE, SizingError
from yertime.sizing.sense_amp import Candidate, Outcome, Share, Targets

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(__file__).parent / "cases" / "sense_amp" / "kit"
LIBRARY = str(KIT / "sky130.lib.spice")
NFET    = sky130.DEVICES["nfet"]
PFET    = sky130.DEVICES["pfet"]
CONFIG  = "signoff/sram_sky130.toml"
ROW     = "sa_offset_sigma"
OUT     = "build/sizing/sky130/sa_offset"

# estimate and 40 mismatch samples agree within this factor either way
AGREEMENT = 1.5

PARAMETRIC = """\
** sch_path: sense_amp.sch
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
Xinput_a OUT SAE BL VDD sky130_fd_pr__pfet_01v8 L={input_a_length} W={input_a_width} nf=1
Xinput_b OUTB SAE BLB VDD sky130_fd_pr__pfet_01v8 L={input_b_length} W={input_b_width} nf=1
Xlatch_p_a OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 L={latch_p_length} W={latch_p_width} nf=1
Xlatch_p_b OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 L={latch_p_length} W={latch_p_width} nf=1
Xlatch_n_a OUT OUTB TAIL VSS sky130_fd_pr__nfet_01v8 L={latch_n_length} W={latch_n_width} nf=1
Xlatch_n_b OUTB OUT TAIL VSS sky130_fd_pr__nfet_01v8 L={latch_n_length} W={latch_n_width} nf=1
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L={tail_length} W={tail_width} nf=1
.ends
"""

BENCH = """\
** sch_path: sa_offset.sch
**.subckt sa_offset
Vdd vdd 0 {vdd}
xdut bl blb sae out outb vdd 0 sense_amp
.csparam supply={vdd}
.control
echo kind > sa_offset.txt
tran 1p 1.2n
.endc
**.ends
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
.ends
.end
"""


def copy_kit(tmp_path, file, old, new):
    copy = tmp_path / "kit"
    shutil.copytree(KIT, copy)
    path = copy / file
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    return str(copy / "sky130.lib.spice")


# ----------------------------------------------------------------------------
# Threshold sigma of one device
# ----------------------------------------------------------------------------

def test_pfet_from_its_shift():
    # 6 mV um, mismatch factor 2, 2 um by 0.5 um
    assert sizing.threshold_sigma_mv(PFET, 2000, 500, LIBRARY) == pytest.approx(2 * 6.0 / math.sqrt(1.0))


def test_nfet_through_the_pair_estimate():
    shift = (0.01 * 5 / 0.5 + 0.99) * (0.02 * 4 / 2.0 + 0.98)
    value = sizing.threshold_sigma_mv(NFET, 2000, 500, LIBRARY)
    assert value == pytest.approx(2 * 4.0 * shift)
    assert value == pytest.approx(pelgrom.estimate(NFET, 2000, 500, 1, LIBRARY).device_sigma_mv)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_kit_figures():
    library = str(sky130.model_library())
    nfet_shift = (0.008 * 8 / 0.25 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 1.25 + 0.999)
    assert sizing.threshold_sigma_mv(NFET, 5000, 250, library) == pytest.approx(
        3.356 * nfet_shift / math.sqrt(1.25))
    assert sizing.threshold_sigma_mv(PFET, 2000, 150, library) == pytest.approx(5.856 / math.sqrt(0.3))


@pytest.mark.parametrize("file, old, new, message", [
    ("continuous/models_fet.spice", "MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
     "MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+AGAUSS(0,1.0,1)*MC_MM_SWITCH}", "2 random terms"),
    ("continuous/models_fet.spice", "+ swx_nrds = {361*nf/w+1489}", "+ swx_nrds = {361*nf/w+1489*MC_MM_SWITCH}",
     "also varies swx_nrds"),
    ("continuous/models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03",
     "+ sw_mm_vth0_sky130_fd_pr__pfet_01v9 = 6.000e-03", "no parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
    ("sky130.lib.spice", ".param mismatch_factor=2", ".param mismatch=2", "sets no mismatch_factor"),
])
def test_pfet_kit_refused(tmp_path, file, old, new, message):
    library = copy_kit(tmp_path, file, old, new)
    with pytest.raises(pelgrom.MismatchError, match=message):
        sizing.threshold_sigma_mv(PFET, 2000, 500, library)


# ----------------------------------------------------------------------------
# Offset estimate
# ----------------------------------------------------------------------------

def test_share_of_a_pair():
    share = Share("latch_n", 4.0, -0.95)
    assert share.offset_sigma_mv == pytest.approx(0.95 * math.sqrt(2) * 4.0)


def test_shares_add_in_quadrature():
    shares = (Share("input", 20.0, 0.01), Share("latch_n", 4.0, -0.95), Share("latch_p", 10.0, 0.04))
    expected = math.sqrt(2) * math.sqrt((20 * 0.01) ** 2 + (4 * 0.95) ** 2 + (10 * 0.04) ** 2)
    assert sizing.offset_sigma_mv(shares) == pytest.approx(expected)


def test_pair_shares_read_the_shifted_devices():
    found = sizing.devices(PARAMETRIC)
    chosen = Candidate(2000, 500, 2000, 3000).sizes(sky130)
    shares = sizing.pair_shares(chosen, found, {"latch_n": 1.0, "latch_p": 0.5}, LIBRARY)
    assert [share.pair for share in shares] == ["latch_n", "latch_p"]
    assert shares[0].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(NFET, 2000, 500, LIBRARY))
    assert shares[1].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(PFET, 2000, 150, LIBRARY))


# ----------------------------------------------------------------------------
# Netlist, bench and deck
# ----------------------------------------------------------------------------

def test_devices_of_the_parametric_cell():
    found = sizing.devices(PARAMETRIC)
    assert [device.instance for device in found] == [
        "input_a", "input_b", "latch_p_a", "latch_p_b", "latch_n_a", "latch_n_b", "tail"]
    assert sizing.shifted_device(found, "latch_n").instance == "latch_n_a"
    assert sizing.shifted_device(found, "input").model == PFET
    sizes = Candidate(5000, 250, 2000, 3000).sizes(sky130)
    assert sizing.area_um2(sizes, found) == pytest.approx(
        2 * 0.84 * 0.15 + 2 * 2.0 * 0.15 + 2 * 5.0 * 0.25 + 3.0 * 0.15)


@pytest.mark.parametrize("old, new, message", [
    ("W={tail_width}", "W=3", "no parameter name"),
    ("W={tail_width}", "W={tail_span}", "the sizes of the cell"),
])
def test_devices_refused(old, new, message):
    with pytest.raises(SizingError, match=message):
        sizing.devices(PARAMETRIC.replace(old, new))


def test_bench_parts():
    bench = sizing.bench_parts(BENCH, "sa_offset.txt")
    assert bench.elements == ("Vdd vdd 0 {vdd}", "xdut bl blb sae out outb vdd 0 sense_amp",
                              ".csparam supply={vdd}")
    assert bench.control == ("echo kind > sa_offset.txt", "tran 1p 1.2n")


@pytest.mark.parametrize("text, data, message", [
    (BENCH.replace(".control\n", "").replace(".endc\n", ""), "sa_offset.txt", "no .control"),
    (BENCH, "sa_resolve.txt", "writes no sa_resolve.txt"),
])
def test_bench_refused(text, data, message):
    with pytest.raises(SizingError, match=message):
        sizing.bench_parts(text, data)


def test_deck_runs():
    bench = sizing.bench_parts(BENCH, "sa_offset.txt")
    corner = limits.Corner("tt", "tt", 27.0)
    chosen = Candidate(5000, 250, 2000, 3000).sizes(sky130)
    shifted = sizing.SHIFTED.format(instance="latch_n_a", model=NFET)
    runs = (sizing.Run(chosen, 1.8), sizing.Run(chosen, 1.62, shifted))
    text = sizing.deck_text(corner, runs, bench, "cell.spice", "kit.lib")
    lines = text.splitlines()
    assert ".lib kit.lib tt" in lines and ".include cell.spice" in lines
    assert lines.count("reset") == 2
    assert "alterparam vdd = 1.62" in lines and "alterparam latch_n_width = 5" in lines
    assert lines.count(f"alter {shifted} = {sizing.SHIFT:g}") == 1
    assert "echo kind > run_0000.txt" in lines and "echo kind > run_0001.txt" in lines
    assert "sa_offset.txt" not in text
    assert lines[-3:] == [f"echo {DONE}", ".endc", ".end"]


# ----------------------------------------------------------------------------
# Grid and choice
# ----------------------------------------------------------------------------

def test_grid_keeps_the_kit_rules():
    grid = sizing.candidates(sky130)
    assert len(grid) == (len(sizing.LATCH_N_WIDTHS) * len(sizing.LATCH_N_LENGTHS)
                         * len(sizing.LATCH_P_WIDTHS) * len(sizing.TAIL_WIDTHS))
    for candidate in grid[:: max(1, len(grid) // 50)]:
        values = candidate.sizes(sky130)
        assert set(values) == set(sizing.SIZE_KEYS)
        assert all(value % sky130.GRID == 0 for value in values.values())
        for key in ("input_a_width", "input_b_width", "latch_n_width", "latch_p_width"):
            assert values[key] >= sizing.PAIR_FINGERS * sky130.DEVICE_MIN_WIDTH, key
        assert values["tail_width"] >= sky130.DEVICE_MIN_WIDTH
        assert values["input_a_width"] == values["input_b_width"]


def targets():
    corner = limits.Corner("slow", "ss", 125.0)
    return Targets(6.0, 40, 225.0, (limits.Point(corner, 1.62), limits.Point(corner, 1.98)))


def result(area, sigma_mv, slow_ps, fast_ps=100.0, width=5000):
    found = targets()
    outcome = Outcome(Candidate(width, 250, 2000, 3000), {}, area)
    outcome.shares = (Share("latch_n", sigma_mv / math.sqrt(2), 1.0),)
    outcome.resolve = {found.points[0]: slow_ps * 1e-12, found.points[1]: fast_ps * 1e-12}
    return outcome


# 6 mV less one standard error of a sigma of 40 samples
ESTIMATE_MV = 6.0 / (1 + 1 / math.sqrt(78))


@pytest.mark.parametrize("sigma_mv, slow_ps, passes", [
    (ESTIMATE_MV - 0.01, 224.9, True), (ESTIMATE_MV + 0.01, 224.9, False), (ESTIMATE_MV - 0.01, 225.1, False),
])
def test_targets_just_past_each_limit(sigma_mv, slow_ps, passes):
    assert sizing.meets(result(3.0, sigma_mv, slow_ps), targets()) == passes


def test_failed_resolve_fails():
    failed = result(3.0, 5.0, 200.0)
    failed.resolve[targets().points[1]] = RuntimeError("no crossing")
    assert not sizing.meets(failed, targets())
    assert failed.slowest() == (targets().points[1], failed.resolve[targets().points[1]])


def test_least_area_chosen_in_either_order():
    small_fails = result(2.0, 5.5, 150.0, width=3000)
    small = result(3.0, 5.0, 200.0, width=4000)
    large = result(4.0, 4.0, 150.0, width=6000)
    for order in ([small_fails, small, large], [large, small, small_fails]):
        assert sizing.choose(order, targets()) is small
    assert sizing.choose([small_fails], targets()) is None


def test_worst_point_in_either_order():
    found = targets()
    slow, fast = found.points
    first = result(3.0, 5.0, 210.0, 230.0)
    second = result(3.0, 5.0, 220.0, 215.0)
    for order in ([first, second], [second, first]):
        assert sizing.worst_point(order, found) == fast
    second.resolve[slow] = 240e-12
    for order in ([first, second], [second, first]):
        assert sizing.worst_point(order, found) == slow


def test_targets_from_the_project():
    found = sizing.load_targets("sky130")
    assert (found.sigma_mv, found.samples) == (pytest.approx(6.0), 40)
    assert found.estimate_mv == pytest.approx(ESTIMATE_MV)
    assert found.resolve_ps == pytest.approx(225.0)
    assert len(found.points) == 15


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_sizes_file_keeps_other_tables(tmp_path):
    path = tmp_path / "sky130.toml"
    shutil.copy(ROOT / "sizes" / "sky130.toml", path)
    before = tomllib.loads(path.read_text())
    chosen = Candidate(4500, 300, 1500, 2000).sizes(sky130)
    sizing.write_sizes("sky130", chosen, ["Offset estimate 5.00 mV."], "command", path)
    table = tomllib.loads(path.read_text())
    assert table["sense_amp"] == chosen
    assert {name: values for name, values in table.items() if name != "sense_amp"} == {
        name: values for name, values in before.items() if name != "sense_amp"}
    assert "# Offset estimate 5.00 mV." in path.read_text()
    assert "# two NMOS devices in ABBA order, fingers per device" in path.read_text()


def test_sizes_file_gains_the_table(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text("[bitcell]\naccess_width = 420\n")
    chosen = Candidate(4500, 300, 1500, 2000).sizes(sky130)
    sizing.write_sizes("sky130", chosen, [], "command", path)
    assert tomllib.loads(path.read_text()) == {"bitcell": {"access_width": 420}, "sense_amp": chosen}


def test_sizes_file_refuses_fractions(tmp_path):
    chosen = dict(Candidate(4500, 300, 1500, 2000).sizes(sky130), tail_width=2000.5)
    with pytest.raises(SizingError, match="tail_width"):
        sizing.write_sizes("sky130", chosen, [], "command", tmp_path / "sky130.toml")


def test_committed_table_holds_equal_input_devices():
    table = sizes_table.load("sky130")["sense_amp"]
    assert set(table) == set(sizing.SIZE_KEYS)
    assert (table["input_a_width"], table["input_a_length"]) == (table["input_b_width"], table["input_b_length"])


# ----------------------------------------------------------------------------
# Second method: the bench over 40 mismatch samples
# ----------------------------------------------------------------------------

def test_estimate_agrees_with_mismatch_samples():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    run(["signoff", "sim", CONFIG, "sa_offset", "--corner", "tt", "--schematic", "-j", "2", "--out", OUT])
    with open(ROOT / OUT / "spec" / "values.csv", newline="") as file:
        values = [float(line["value"]) for line in csv.DictReader(file) if line["row"] == ROW]
    assert len(values) == 1, f"expected one value of {ROW} in {OUT}/spec/values.csv"
    estimate = sizing.estimate_table("sky130", ROOT / "build").sigma_mv
    assert estimate <= sizing.load_targets("sky130").estimate_mv
    assert 1 / AGREEMENT <= values[0] / estimate <= AGREEMENT, \
        f"40 samples give {values[0]:.2f} mV, the estimate {estimate:.2f} mV"
