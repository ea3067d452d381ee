# ----------------------------------------------------------------------------
# test_mirror_hand.py : current-mirror hand calculation against the bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from yertime import kits
from yertime.sizing import mirror
from yertime.sizing.mirror import Mirror, MirrorError

ROOT   = Path(__file__).resolve().parents[1]
CASE   = Path(__file__).parent / "cases" / "primitives" / "mirror_tt"
BENCH  = ROOT / "xschem" / "benches" / "mirror.sch"
CONFIG = "signoff/sram_sky130.toml"
OUT    = "build/sizing/sky130/mirror_bench"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# the hand figure lies within this share of the bench figure, with its sign
AGREEMENT = 0.30

# the mirror behind the case: 1 um by 1 um fingers, 2 to 8
CASE_MIRROR = Mirror(1000, 1000, 2, 8)


def case_copy(tmp_path, name, change):
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    path = copy / name
    path.write_text(change(path.read_text()))
    return copy


# ----------------------------------------------------------------------------
# Case and bench
# ----------------------------------------------------------------------------

def test_case_deck_is_the_deck_of_the_drawn_mirror():
    text = mirror.deck_text(kits.load("sky130"), mirror.drawn_mirror("sky130"))
    assert text == (CASE / mirror.DECK).read_text()
    assert (CASE / "command").read_text().strip() == mirror.COMMAND
    assert "xdiode diode_drain gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1" in text.splitlines()
    assert "meas dc gate_bias find v(gate) when i(vdiode)=1e-05" in text.splitlines()


def test_drawn_mirror_is_the_case_mirror():
    drawn = mirror.drawn_mirror("sky130")
    assert drawn == CASE_MIRROR and drawn.ratio == 4 and drawn.finger_current == pytest.approx(10e-6)


def test_bench_drives_the_same_reference_current():
    found = re.findall(r"^\.param reference_current = (\S+)$", BENCH.read_text(), re.M)
    assert found == ["20u"] and mirror.REFERENCE_CURRENT == pytest.approx(20e-6)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_hand_figures_of_the_case():
    result = mirror.hand(1.8, CASE, CASE_MIRROR)
    assert result.gate_voltage == pytest.approx(0.88467, abs=2e-5)
    assert result.output_voltage == pytest.approx(0.9)
    assert result.lambda_per_volt == pytest.approx(0.0814, abs=2e-4)
    # square law with channel-length modulation, by hand
    lam, gate = result.lambda_per_volt, result.gate_voltage
    assert result.ratio_error_pct == pytest.approx(100 * ((1 + lam * 0.9) / (1 + lam * gate) - 1))
    assert result.ratio_error_pct == pytest.approx(0.1164, abs=2e-4)


def test_hand_sign_follows_the_output_voltage():
    low, high = mirror.hand(1.62, CASE, CASE_MIRROR), mirror.hand(1.98, CASE, CASE_MIRROR)
    assert low.output_voltage < low.gate_voltage and low.ratio_error_pct < 0
    assert high.output_voltage > high.gate_voltage and high.ratio_error_pct > 0


def test_gate_voltage_at_the_ends_of_the_sweep():
    diode = mirror.table(CASE, mirror.DIODE_TABLE)
    top, bottom = diode[-1, 1], diode[0, 1]
    assert mirror.gate_voltage(diode, 0.999 * top) < diode[-1, 0]
    assert mirror.gate_voltage(diode, 1.001 * bottom) > diode[0, 0]
    for current in (1.001 * top, 0.999 * bottom):
        with pytest.raises(MirrorError, match="never carries"):
            mirror.gate_voltage(diode, current)


def test_output_point_at_the_end_of_the_sweep():
    output = mirror.table(CASE, mirror.OUTPUT_TABLE)
    last = output[-1, 0] - mirror.FIT_HALF_WIDTH
    mirror.output_point(output, last)
    with pytest.raises(MirrorError, match="does not span"):
        mirror.output_point(output, last + 0.001)


def test_output_sweep_off_the_bias_fails(tmp_path):
    def scale(text):
        lines = text.splitlines()
        rows = [f" {float(a):.8e} {1.01 * float(b):.8e}" for a, b in (line.split() for line in lines[1:])]
        return "\n".join([lines[0]] + rows) + "\n"
    with pytest.raises(MirrorError, match="not the bias"):
        mirror.hand(1.8, case_copy(tmp_path, mirror.OUTPUT_TABLE, scale), CASE_MIRROR)


def test_falling_diode_sweep_fails():
    diode = mirror.table(CASE, mirror.DIODE_TABLE)
    with pytest.raises(MirrorError, match="does not rise"):
        mirror.gate_voltage(numpy.flipud(diode), 10e-6)


@pytest.mark.parametrize("name", [mirror.DIODE_TABLE, mirror.OUTPUT_TABLE])
def test_garbled_table_fails(tmp_path, name):
    copy = case_copy(tmp_path, name, lambda text: text.replace("e-06", "e-0x6", 1))
    with pytest.raises(MirrorError, match="not a finite number"):
        mirror.hand(1.8, copy, CASE_MIRROR)


@pytest.mark.parametrize("name", [mirror.DIODE_TABLE, mirror.OUTPUT_TABLE])
def test_missing_table_fails(tmp_path, name):
    copy = case_copy(tmp_path, name, lambda text: text)
    (copy / name).unlink()
    with pytest.raises(MirrorError, match="cannot read"):
        mirror.hand(1.8, copy, CASE_MIRROR)


def test_sizes_without_the_mirror_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[current_mirror]\nfinger_width = 1000\nlength = 1000\nreference_fingers = 2\n")
    with pytest.raises(MirrorError, match="lacks output_fingers"):
        mirror.drawn_mirror("sky130", path)


# ----------------------------------------------------------------------------
# Second method: the bench at tt and 1.8 V
# ----------------------------------------------------------------------------

def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.stdout


def agrees(hand, bench):
    return hand * bench > 0 and abs(hand - bench) <= AGREEMENT * abs(bench)


@pytest.mark.parametrize("hand, bench, expected", [
    (0.129, 0.10, True), (0.071, 0.10, True), (0.131, 0.10, False), (0.069, 0.10, False),
    (-0.129, -0.10, True), (-0.10, 0.10, False), (0.10, -0.10, False), (0.20, 0.10, False),
    (0.05, 0.10, False)])
def test_agreement_catches_a_factor_of_two_and_a_swapped_sign(hand, bench, expected):
    assert agrees(hand, bench) is expected


def test_hand_agrees_with_the_bench():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    text = run(["signoff", "sim", CONFIG, "mirror", "--corner", "tt", "--schematic",
                "--at", "vdd=1.8", "-j", "1", "--out", OUT])
    values = [float(value) for value in
              re.findall(rf"^mirror tt vdd=1\.8:.*\bratio_error_pct\s*=\s*{NUMBER}", text, re.M)]
    assert len(values) == 1, f"expected one ratio_error_pct of mirror at tt 1.8 V:\n{text}"
    result = mirror.hand(1.8)
    assert agrees(result.ratio_error_pct, values[0]), \
        f"hand {result.ratio_error_pct:.4f} %, bench {values[0]:.4f} %"
