# ----------------------------------------------------------------------------
# test_measure_cli.py : post scripts of the sign-off benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from yertime.measure.__main__ import main

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run(monkeypatch, capsys, argv, folder="good", vdd="1.8"):
    for name, value in (("SIGNOFF_DIR", folder and str(CASES / folder)),
                        ("SIGNOFF_VDD", vdd)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    status = main(argv)
    output = capsys.readouterr()
    return status, output.out, output.err


def test_snm(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, ["snm"])
    assert (status, err) == (0, "")
    assert list(figures(out)) == ["read_snm_mv", "hold_snm_mv"]
    assert figures(out) == pytest.approx(
        {"read_snm_mv": 690.0, "hold_snm_mv": 890.0}, abs=0.01)


def test_write_margin(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, ["write_margin"])
    assert (status, err) == (0, "")
    assert figures(out) == pytest.approx({"margin_mv": 550.0}, abs=1.0)


# Bench output of one sign-off run after extraction: swapped holds the
# sf_cold columns with the hold curves first, under their own names, and
# the ss_hot read curves end 2.15 uV apart at both corners, more than
# 1e-6 VDD, past the stable points.
@pytest.mark.parametrize("folder, vdd, read, hold", [
    ("sf_cold", "1.62", 360.2725, 582.3077),
    ("swapped", "1.62", 360.2725, 582.3077),
    ("ss_hot",  "1.8",  441.4056, 684.5315),
])
def test_sign_off_snm(monkeypatch, capsys, folder, vdd, read, hold):
    status, out, err = run(monkeypatch, capsys, ["snm"], folder, vdd)
    assert (status, err) == (0, "")
    assert figures(out) == pytest.approx(
        {"read_snm_mv": read, "hold_snm_mv": hold}, abs=0.01)


def test_sign_off_write_margin(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, ["write_margin"], "sf_cold", "1.62")
    assert (status, err) == (0, "")
    assert figures(out) == pytest.approx({"margin_mv": 682.155}, abs=0.01)


@pytest.mark.parametrize("argv, folder, vdd, reason", [
    (["snm"],          "truncated",      "1.8", "truncated"),
    (["write_margin"], "truncated",      "1.8", "truncated"),
    (["snm"],          "garbled",        "1.8", "line 61: not a finite number"),
    (["write_margin"], "garbled",        "1.8", "line 61: not a finite number"),
    (["snm"],          "stopped",        "1.8", "read curves: forced sweep spans"),
    (["write_margin"], "stopped",        "1.8", "write sweep: bitline sweep spans"),
    (["snm"],          "short_sweep",    "1.8", "read curves: forced sweep spans "
                                                "0 V to 1.71 V, expected 0 V to 1.8 V"),
    (["snm"],          "unflipped_hold", "1.8", "hold curves: curve B ends at 1.8 V"),
    (["snm"],          "misnamed",       "1.8", "no trace named v(xhold_b.q),"),
    (["write_margin"], "misnamed",       "1.8", "no trace named v(xdut.q), v(xdut.qb),"),
    (["snm"],          "garbled_header", "1.8", "no trace named v(xread_b.q),"),
    (["write_margin"], "garbled_header", "1.8", "line 1: garbled header"),
    (["snm"],          "table",          "1.8", "snm.txt: cannot read"),
    (["snm"],          None,             "1.8", "SIGNOFF_DIR is not set"),
    (["snm"],          "good",           None,  "SIGNOFF_VDD is not set"),
    (["snm"],          "good",           "1,8", "supply is not a number"),
    (["snm"],          "good",           "nan", "positive voltage"),
    (["bogus"],        "good",           "1.8", "got bogus"),
    ([],               "good",           "1.8", "got none"),
])
def test_failure(monkeypatch, capsys, argv, folder, vdd, reason):
    status, out, err = run(monkeypatch, capsys, argv, folder, vdd)
    assert (status, out) == (1, "")
    assert err.startswith("measure: ") and reason in err
    assert err.count("\n") == 1


def test_wrong_supply_fails(monkeypatch, capsys):
    # sweep to 1.8 V, short of 0.95 x 3.3 V
    status, out, err = run(monkeypatch, capsys, ["snm"], vdd="3.3")
    assert (status, out) == (1, "")
    assert "forced sweep spans 0 V to 1.8 V" in err


@pytest.mark.parametrize("command, folder, status, out", [
    ("write_margin", "good",        0, "margin_mv = 550.0000\n"),
    ("write_margin", "truncated",   1, ""),
    ("snm",          "short_sweep", 1, ""),
])
def test_module_command(command, folder, status, out):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / folder),
                       SIGNOFF_VDD="1.8")
    result = subprocess.run(
        [sys.executable, "-m", "yertime.measure", command],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stdout) == (status, out)
    assert result.stderr.startswith("measure: ") == (status == 1)
