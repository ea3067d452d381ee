# ----------------------------------------------------------------------------
# test_pelgrom.py : matched-pair offset estimate from the kit
# ----------------------------------------------------------------------------

import csv
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yertime.sizing import pelgrom
from yertime.sizing.pelgrom import MismatchError

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(__file__).parent / "cases" / "primitives" / "kit"
LIBRARY = KIT / "sky130.lib.spice"
MODEL   = "sky130_fd_pr__nfet_01v8"
CONFIG  = "signoff/sram_sky130.toml"
ROW     = "pair_offset_sigma"
OUT     = "build/sizing/sky130/pair_offset"

# estimate and 40 mismatch samples agree within this factor either way
AGREEMENT = 1.5


def copy_kit(tmp_path):
    copy = tmp_path / "kit"
    shutil.copytree(KIT, copy)
    return copy / "sky130.lib.spice"


def case_kit(tmp_path, file, old, new):
    # a copy of the cut-down kit with one text replaced
    copy = copy_kit(tmp_path).parent
    path = copy / file
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))
    return copy / "sky130.lib.spice"


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def test_case_kit_matches_the_hand_calculation():
    # 4 mV um, mismatch factor 2, four fingers of 2 um by 0.5 um
    result = pelgrom.estimate(MODEL, 2000, 500, 4, LIBRARY)
    spread = 4.0 * 2 / math.sqrt(2.0 * 0.5)
    shift = (0.01 * 5 / 0.5 + 0.99) * (0.02 * 4 / 2.0 + 0.98)
    assert result.coefficient == pytest.approx(4.0e-3)
    assert result.mismatch_factor == 2
    assert result.shift_factor == pytest.approx(shift)
    assert result.finger_sigma_mv == pytest.approx(spread * shift)
    assert result.device_sigma_mv == pytest.approx(spread * shift / 2)
    assert result.offset_sigma_mv == pytest.approx(6.2893, abs=1e-4)
    assert result.current_sigma_mv == 0


def test_more_fingers_lower_the_offset():
    two = pelgrom.estimate(MODEL, 1000, 500, 2, LIBRARY)
    eight = pelgrom.estimate(MODEL, 1000, 500, 8, LIBRARY)
    assert eight.offset_sigma_mv == pytest.approx(two.offset_sigma_mv / 2)


def test_drawn_pair_matches_the_hand_calculation():
    # 3.356 mV um over the root of 1 um by 0.5 um, times the kit's delvto factor
    result = pelgrom.drawn_pair("sky130")
    shift = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / 0.5 + 0.999)
    finger = 3.356 / math.sqrt(0.5) * shift
    device = finger / math.sqrt(2)
    assert (result.finger_width_um, result.length_um, result.fingers) == (1.0, 0.5, 2)
    assert result.shift_factor == pytest.approx(shift)
    assert result.device_sigma_mv == pytest.approx(device)
    assert result.offset_sigma_mv == pytest.approx(math.sqrt(2) * device)
    assert result.offset_sigma_mv == pytest.approx(7.146, abs=0.001)


# ----------------------------------------------------------------------------
# Kit text that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("file, old, new, message", [
    ("continuous/models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03", "+ sw_mm_tox_hv = 1",
     "no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("continuous/models_global.spice", "= 4.000e-03", "= 4.0x0e-03", "is not a number"),
    ("continuous/models_global.spice", "= 4.000e-03", "= -4.000e-03", "is not positive"),
    ("sky130.lib.spice", ".lib tt_mm", ".lib tt_mc", "no section tt_mm"),
    ("sky130.lib.spice", ".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", "not 1"),
    ("sky130.lib.spice", ".param mismatch_factor=2", "", "sets no mismatch_factor"),
    ("continuous/models_fet.spice", "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+", "/sqrt(l*w*mult)+", "0 random terms"),
    ("continuous/models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)+", "AGAUSS(0,1.0,1/sqrt(l*w*mult)+",
     "is not an expression"),
    ("continuous/models_fet.spice", "*(0.02*4/w+0.98)}", "*(0.02*4/w+0.98)+0.01}", "not proportional"),
    ("continuous/models_fet.spice", "+ delvto = {", "+ delvt = {", "sets no delvto"),
    ("continuous/models_fet.spice", "+ delvto = {", "+ mulu0 = {1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)}\n+ delvto = {",
     "also varies mulu0"),
    ("continuous/models_fet.spice", ".subckt  sky130_fd_pr__nfet_01v8 ", ".subckt  sky130_fd_pr__nfet_01v8_lvt ",
     "no subcircuit"),
])
def test_bad_kit_text_fails(tmp_path, file, old, new, message):
    library = case_kit(tmp_path, file, old, new)
    with pytest.raises(MismatchError, match=message):
        pelgrom.estimate(MODEL, 1000, 500, 2, library)


def test_missing_kit_file_fails(tmp_path):
    library = copy_kit(tmp_path)
    (library.parent / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(MismatchError, match="cannot read"):
        pelgrom.estimate(MODEL, 1000, 500, 2, library)


@pytest.mark.parametrize("width, length, fingers", [(1000, 500, 0), (0, 500, 2), (1000, 0, 2)])
def test_no_device_fails(width, length, fingers):
    with pytest.raises(MismatchError, match="no device"):
        pelgrom.estimate(MODEL, width, length, fingers, LIBRARY)


def test_sizes_without_the_pair_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[current_mirror]\nfinger_width = 1000\n")
    with pytest.raises(MismatchError, match="no \\[matched_pair\\]"):
        pelgrom.drawn_pair("sky130", sizes_path=path)


# ----------------------------------------------------------------------------
# Row limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma_mv, limit_mv", [(7.146, 8.9), (7.2, 9.0), (7.1999, 8.9), (7.28, 9.1)])
def test_row_limit_is_rounded_down(sigma_mv, limit_mv):
    assert pelgrom.row_limit(sigma_mv) == pytest.approx(limit_mv)
    assert pelgrom.row_limit(sigma_mv) <= pelgrom.LIMIT_FACTOR * sigma_mv + 1e-9


def test_row_holds_the_estimate_limit():
    table = tomllib.loads((ROOT / CONFIG).read_text())
    row = next(row for row in table["spec"] if row["name"] == ROW)
    assert row["figure"] == "pair_offset.offset_mv" and row["cell"] == "matched_pair"
    assert (row["samples"], row["statistic"], row["corners"]) == (40, "sigma", ["tt"])
    assert row["max"] == pytest.approx(pelgrom.drawn_pair("sky130").limit_mv)


# ----------------------------------------------------------------------------
# Second method: the bench over 40 mismatch samples
# ----------------------------------------------------------------------------

def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.stdout


def test_estimate_agrees_with_mismatch_samples():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    run(["signoff", "sim", CONFIG, "pair_offset", "--corner", "tt", "--schematic", "-j", "1", "--out", OUT])
    with open(ROOT / OUT / "spec" / "values.csv", newline="") as file:
        values = [float(line["value"]) for line in csv.DictReader(file) if line["row"] == ROW]
    assert len(values) == 1, f"expected one value of {ROW} in {OUT}/spec/values.csv"
    estimate = pelgrom.drawn_pair("sky130").offset_sigma_mv
    assert 1 / AGREEMENT <= values[0] / estimate <= AGREEMENT, \
        f"40 samples give {values[0]:.2f} mV, the estimate {estimate:.2f} mV"
