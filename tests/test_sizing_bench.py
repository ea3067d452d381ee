# ----------------------------------------------------------------------------
# test_sizing_bench.py : sizing figures against the benches and the sizes file
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from yertime.kits import sizes
from yertime.sizing.search import evaluate

ROOT   = Path(__file__).resolve().parents[1]
OUT    = "build/sizing/sky130/bench"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# absolute and relative tolerance, the larger applies
TOLERANCE_MV    = 5.0
TOLERANCE_SHARE = 0.02

# least figures in the notes of the sizes file, rounded to 0.1 mV
RECORDED     = re.compile(rf"^# Least (read SNM|write margin) {NUMBER} mV at (\S+) {NUMBER} V", re.M)
REPRODUCE_MV = 0.5


def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.stdout


def bench_figure(text, bench, name):
    # a line such as: snm tt vdd=1.8: read_snm_mv=441.15, hold_snm_mv=702.09
    pattern = rf"^{bench} tt vdd=1\.8:.*\b{name}\s*=\s*{NUMBER}"
    values = [float(value) for value in re.findall(pattern, text, re.M)]
    assert len(values) == 1, f"expected one {name} of {bench} at tt 1.8 V in the sign-off output:\n{text}"
    return values[0]


@pytest.fixture(scope="module")
def bench():
    run([sys.executable, "-m", "yertime", "kit", "--kit", "sky130"])
    run([sys.executable, "-m", "yertime.xschem", "--kit", "sky130"])
    text = run(["signoff", "sim", "signoff/sram_sky130.toml", "snm", "write_margin",
                "--corner", "tt", "--schematic", "--at", "vdd=1.8", "-j", "1", "--out", OUT])
    return bench_figure(text, "snm", "read_snm_mv"), bench_figure(text, "write_margin", "margin_mv")


@pytest.fixture(scope="module")
def own():
    chosen = sizes.load("sky130")
    return evaluate(chosen, "tt", 1.8, build=str(ROOT / "build"))


def close(value, reference):
    return abs(value - reference) <= max(TOLERANCE_MV, TOLERANCE_SHARE * abs(reference))


def test_read_snm_matches_the_bench(bench, own):
    assert close(own[0], bench[0]), f"sizing read SNM {own[0]:.1f} mV, bench {bench[0]:.1f} mV"


def test_write_margin_matches_the_bench(bench, own):
    assert close(own[1], bench[1]), f"sizing write margin {own[1]:.1f} mV, bench {bench[1]:.1f} mV"


@pytest.mark.parametrize("figure", ["read SNM", "write margin"])
def test_recorded_least_figure_holds(figure):
    found = {name: (float(value), corner, float(supply))
             for name, value, corner, supply in RECORDED.findall(sizes.sizes_path("sky130").read_text())}
    assert set(found) == {"read SNM", "write margin"}, "the sizes file records no least figures"
    value, corner, supply = found[figure]
    read, write = evaluate(sizes.load("sky130"), corner, supply, build=str(ROOT / "build"))
    own = read if figure == "read SNM" else write
    assert abs(own - value) <= REPRODUCE_MV, \
        f"{figure} {own:.1f} mV at {corner} {supply:g} V, recorded {value:.1f} mV"
