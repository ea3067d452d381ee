# ----------------------------------------------------------------------------
# test_sense_amp_sizing.py : sense-amp offset estimate and size choice
# ----------------------------------------------------------------------------

import csv
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

from test_pelgrom import run
from yertime.kits import sizes as sizes_table
from yertime.kits import sky130
from yertime.measure import MeasureError
from yertime.sizing import limits, pelgrom
from yertime.sizing import sense_amp as sizing
from yertime.sizing.deck import DONE, SizingError
from yertime.sizing.sense_amp import Outcome, Share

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
Xreset_out OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 L={reset_output_length} W={reset_output_width} nf=1
Xreset_outb OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 L={reset_output_length} W={reset_output_width} nf=1
Xlatch_p_a OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 L={latch_p_length} W={latch_p_width} nf=1
Xlatch_p_b OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 L={latch_p_length} W={latch_p_width} nf=1
Xlatch_n_a OUT OUTB X VSS sky130_fd_pr__nfet_01v8 L={latch_n_length} W={latch_n_width} nf=1
Xlatch_n_b OUTB OUT Y VSS sky130_fd_pr__nfet_01v8 L={latch_n_length} W={latch_n_width} nf=1
Xreset_x X SAE VDD VDD sky130_fd_pr__pfet_01v8 L={reset_inner_length} W={reset_inner_width} nf=1
Xreset_y Y SAE VDD VDD sky130_fd_pr__pfet_01v8 L={reset_inner_length} W={reset_inner_width} nf=1
Xinput_blb X BLB TAIL VSS sky130_fd_pr__nfet_01v8 L={input_blb_length} W={input_blb_width} nf=1
Xinput_bl Y BL TAIL VSS sky130_fd_pr__nfet_01v8 L={input_bl_length} W={input_bl_width} nf=1
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L={tail_length} W={tail_width} nf=1
.ends
"""

# sizes of the cell, nm
SIZES = {"input_bl_width": 8000, "input_bl_length": 250, "input_blb_width": 8000, "input_blb_length": 250,
         "latch_n_width": 4000, "latch_n_length": 150, "latch_p_width": 2000, "latch_p_length": 150,
         "reset_output_width": 1000, "reset_output_length": 150, "reset_inner_width": 1000,
         "reset_inner_length": 150, "tail_width": 6000, "tail_length": 150}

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
    share = Share("latch_n", 4.0, -1.95)
    assert share.offset_sigma_mv == pytest.approx(1.95 * math.sqrt(2) * 4.0)


def test_shares_add_in_quadrature():
    shares = (Share("input", 2.0, 1.2), Share("latch_n", 3.0, -1.95), Share("latch_p", 10.0, 0.04))
    expected = math.sqrt(2) * math.sqrt((2 * 1.2) ** 2 + (3 * 1.95) ** 2 + (10 * 0.04) ** 2)
    assert sizing.offset_sigma_mv(shares) == pytest.approx(expected)


def test_pair_shares_read_the_shifted_devices():
    found = sizing.devices(PARAMETRIC)
    shares = sizing.pair_shares(SIZES, found, {"input": 1.2, "latch_n": 1.0, "latch_p": 0.5}, LIBRARY)
    assert [share.pair for share in shares] == ["input", "latch_n", "latch_p"]
    assert shares[0].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(NFET, 8000, 250, LIBRARY))
    assert shares[1].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(NFET, 4000, 150, LIBRARY))
    assert shares[2].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(PFET, 2000, 150, LIBRARY))


def test_pair_shares_of_drawn_fingers():
    # four fingers of 1 um have the sigma of one finger of 1 um over the root of four
    found = sizing.devices(PARAMETRIC)
    drawn = sizing.pair_shares(SIZES, found, {"latch_n": 1.0}, LIBRARY, fingers=4)
    assert drawn[0].device_sigma_mv == pytest.approx(sizing.threshold_sigma_mv(NFET, 1000, 150, LIBRARY) / 2)
    with pytest.raises(SizingError, match="does not split into 3 fingers"):
        sizing.pair_shares(SIZES, found, {"latch_n": 1.0}, LIBRARY, fingers=3)


def test_input_pair_by_hand():
    # two equal devices of 8 um by 0.25 um, one finger and then four
    one = pelgrom.estimate(NFET, 8000, 250, 1, LIBRARY).device_sigma_mv
    assert sizing.input_pair(SIZES, NFET, LIBRARY) == pytest.approx(math.sqrt(2) * one)
    four = pelgrom.estimate(NFET, 2000, 250, 4, LIBRARY).device_sigma_mv
    assert sizing.input_pair(SIZES, NFET, LIBRARY, fingers=4) == pytest.approx(math.sqrt(2) * four)
    assert four > one / 2


def test_input_pair_of_unequal_devices_in_either_order():
    wide = dict(SIZES, input_blb_width=32000)
    swapped = dict(SIZES, input_bl_width=32000)
    narrow = pelgrom.estimate(NFET, 8000, 250, 1, LIBRARY).device_sigma_mv
    broad = pelgrom.estimate(NFET, 32000, 250, 1, LIBRARY).device_sigma_mv
    for table in (wide, swapped):
        assert sizing.input_pair(table, NFET, LIBRARY) == pytest.approx(math.hypot(narrow, broad))


def test_input_pair_that_does_not_split_is_refused():
    with pytest.raises(SizingError, match="does not split into 3 fingers"):
        sizing.input_pair(SIZES, NFET, LIBRARY, fingers=3)


# ----------------------------------------------------------------------------
# Netlist, bench and deck
# ----------------------------------------------------------------------------

def test_devices_of_the_parametric_cell():
    found = sizing.devices(PARAMETRIC)
    assert [device.instance for device in found] == [
        "reset_out", "reset_outb", "latch_p_a", "latch_p_b", "latch_n_a", "latch_n_b", "reset_x", "reset_y",
        "input_blb", "input_bl", "tail"]
    assert sizing.shifted_device(found, "latch_n").instance == "latch_n_a"
    assert sizing.shifted_device(found, "input").instance == "input_bl"
    assert sizing.shifted_device(found, "input").model == NFET
    assert sizing.area_um2(SIZES, found) == pytest.approx(
        2 * 1.0 * 0.15 + 2 * 2.0 * 0.15 + 2 * 4.0 * 0.15 + 2 * 1.0 * 0.15 + 2 * 8.0 * 0.25 + 6.0 * 0.15)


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
    shifted = sizing.SHIFTED.format(instance="latch_n_a", model=NFET)
    runs = (sizing.Run(SIZES, 1.8), sizing.Run(SIZES, 1.62, shifted))
    text = sizing.deck_text(corner, runs, bench, "cell.spice", "kit.lib")
    lines = text.splitlines()
    assert ".lib kit.lib tt" in lines and ".include cell.spice" in lines
    assert lines.count("reset") == 2
    assert "alterparam vdd = 1.62" in lines and "alterparam latch_n_width = 4" in lines
    assert "alterparam reset_inner_length = 0.15" in lines
    assert lines.count(f"alter {shifted} = {sizing.SHIFT:g}") == 1
    assert "echo kind > run_0000.txt" in lines and "echo kind > run_0001.txt" in lines
    assert "sa_offset.txt" not in text
    assert lines[-3:] == [f"echo {DONE}", ".endc", ".end"]


def test_deck_without_runs_is_refused():
    with pytest.raises(SizingError, match="no runs"):
        sizing.deck_text(limits.Corner("tt", "tt", 27.0), (), sizing.bench_parts(BENCH, "sa_offset.txt"),
                         "cell.spice", "kit.lib")


# ----------------------------------------------------------------------------
# Points and slowest time
# ----------------------------------------------------------------------------

def test_points_of_the_resolve_row():
    points = sizing.resolve_points("sky130")
    assert len(points) == 15
    assert {point.supply for point in points} == {1.62, 1.8, 1.98}
    assert sizing.typical_corner(points).process == "tt"


def test_points_of_a_configuration_without_the_row(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(SizingError, match="no single row sa_resolve"):
        sizing.resolve_points("sky130", config_file=config)


def outcome(times):
    corner = limits.Corner("slow", "ss", 125.0)
    result = Outcome(dict(SIZES), 1.0)
    result.resolve = {limits.Point(corner, supply): value for supply, value in times}
    return result


def test_slowest_in_either_order():
    first = outcome([(1.62, 230e-12), (1.98, 150e-12)])
    second = outcome([(1.98, 150e-12), (1.62, 230e-12)])
    for result in (first, second):
        point, value = result.slowest()
        assert (point.supply, value) == (1.62, 230e-12)


def test_failed_point_comes_first():
    failed = outcome([(1.62, 230e-12), (1.98, MeasureError("no crossing"))])
    point, value = failed.slowest()
    assert point.supply == 1.98 and isinstance(value, MeasureError)
    assert outcome([]).slowest() == (None, "not simulated")


# ----------------------------------------------------------------------------
# Second method: the bench over 40 mismatch samples
# ----------------------------------------------------------------------------

def test_estimate_agrees_with_mismatch_samples():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    run(["signoff", "sim", CONFIG, "sa_offset", "--corner", "tt", "--schematic", "--samples", "40", "-j", "2",
         "--out", OUT])
    with open(ROOT / OUT / "spec" / "values.csv", newline="") as file:
        values = [float(line["value"]) for line in csv.DictReader(file) if line["row"] == ROW]
    assert len(values) == 1, f"expected one value of {ROW} in {OUT}/spec/values.csv"
    found = sizing.setup("sky130", ROOT / "build")
    table = sizes_table.load("sky130")["sense_amp"]
    result, = sizing.evaluate(found, [table], sizing.resolve_points("sky130"), phase="agreement", timing=False)
    assert 1 / AGREEMENT <= values[0] / result.sigma_mv <= AGREEMENT, \
        f"40 samples give {values[0]:.2f} mV, the estimate {result.sigma_mv:.2f} mV"
