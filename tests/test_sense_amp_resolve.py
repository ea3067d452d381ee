# ----------------------------------------------------------------------------
# test_sense_amp_resolve.py : resolve time of the sense-amp transient
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from test_sense_amp_offset import post
from yertime.measure import MeasureError, resolve

CASES  = Path(__file__).parent / "cases" / "sense_amp"
VDD    = 1.8
SPLIT  = 0.06
TIME   = numpy.arange(0, 1001) * 1e-12
HEADER = "time v(sae) v(bl) v(blb) v(out) v(outb)"

# SAE ramps over 200 ps to 220 ps, OUTB falls linearly from VDD over 100 ps
ENABLED = 210e-12
RAMP    = 100e-12


def transient(vdd=VDD, split=SPLIT):
    sae = numpy.clip((TIME - 200e-12) / 20e-12, 0, 1) * vdd
    bl = numpy.full_like(TIME, vdd)
    blb = numpy.full_like(TIME, vdd - split)
    apart = numpy.clip((TIME - ENABLED) / RAMP, 0, 1) * vdd
    out = numpy.full_like(TIME, vdd)
    outb = vdd - apart
    return {"time": TIME, "sae": sae, "bl": bl, "blb": blb, "out": out, "outb": outb}


def measure(traces, vdd=VDD):
    return resolve.resolve_time(traces["time"], traces["sae"], traces["bl"], traces["blb"],
                                traces["out"], traces["outb"], vdd)


def hand_time(vdd=VDD):
    return resolve.APART * RAMP


# ----------------------------------------------------------------------------
# Resolve time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_hand_time(vdd):
    assert measure(transient(vdd), vdd) == pytest.approx(hand_time(vdd), rel=1e-6)


def test_either_input_higher():
    traces = transient()
    swapped = dict(traces, bl=traces["blb"], blb=traces["bl"], out=traces["outb"], outb=traces["out"])
    assert measure(swapped) == pytest.approx(measure(traces), rel=1e-9)


def test_wrong_way():
    traces = transient()
    traces["out"], traces["outb"] = traces["outb"].copy(), traces["out"].copy()
    traces["out"][:200], traces["outb"][:200] = VDD, VDD
    with pytest.raises(MeasureError, match="wrong way"):
        measure(traces)


def test_never_apart():
    traces = transient()
    traces["outb"] = numpy.maximum(traces["outb"], 0.15 * VDD)
    with pytest.raises(MeasureError, match="never come"):
        measure(traces)


@pytest.mark.parametrize("node, level, passes", [
    ("out", 0.81, True), ("out", 0.79, False),
    ("outb", 0.19, True), ("outb", 0.21, False),
])
def test_end_thresholds(node, level, passes):
    traces = transient()
    traces[node][-1] = level * VDD
    if passes:
        measure(traces)
    else:
        with pytest.raises(MeasureError, match="end at"):
            measure(traces)


@pytest.mark.parametrize("node, drift, passes", [
    ("out", 0.049, True), ("out", 0.051, False), ("out", -0.051, False),
    ("outb", 0.049, True), ("outb", 0.051, False), ("outb", -0.051, False),
])
def test_reset_at_vdd(node, drift, passes):
    traces = transient()
    traces[node][100] -= drift * VDD
    if passes:
        measure(traces)
    else:
        with pytest.raises(MeasureError, match="stray"):
            measure(traces)


def test_outputs_that_follow_the_bitlines():
    # OUTB passed from BLB before SAE, as the latch behind isolation devices did
    traces = transient(split=0.2)
    traces["outb"][:200] = VDD - 0.2
    with pytest.raises(MeasureError, match="from VDD"):
        measure(traces)


def test_sae_starts_high():
    traces = transient()
    traces["sae"][0] = 0.5 * VDD
    with pytest.raises(MeasureError, match="SAE starts"):
        measure(traces)


def test_sae_never_enabled():
    traces = transient()
    traces["sae"] = numpy.minimum(traces["sae"], 0.4 * VDD)
    with pytest.raises(MeasureError, match="never reaches"):
        measure(traces)


def test_equal_inputs():
    traces = transient(split=0.0)
    with pytest.raises(MeasureError, match="start equal"):
        measure(traces)


def test_time_not_ascending():
    traces = transient()
    traces["time"] = traces["time"].copy()
    traces["time"][500] = traces["time"][499]
    with pytest.raises(MeasureError, match="ascending"):
        measure(traces)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def write(folder, traces, end="\n"):
    table = numpy.column_stack([traces[name] for name in ("time", "sae", "bl", "blb", "out", "outb")])
    lines = [HEADER] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "sa_resolve.txt").write_text("\n".join(lines) + end)


# sa_resolve at tt and 1.8 V, extracted
def test_recorded_run(monkeypatch, capsys):
    status, out, err = post(monkeypatch, capsys, "sa_resolve", CASES / "good")
    assert (status, err) == (0, "")
    name, value = out.strip().split(" = ")
    assert name == "resolve_ps" and float(value) == pytest.approx(158.0281, abs=1e-3)


def test_written_transient(monkeypatch, capsys, tmp_path):
    write(tmp_path, transient())
    status, out, err = post(monkeypatch, capsys, "sa_resolve", tmp_path)
    assert (status, err) == (0, "")
    assert float(out.split(" = ")[1]) == pytest.approx(1e12 * hand_time(), abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("unterminated", "file truncated"),
    ("renamed", "no trace named v(outb)"),
    ("missing", "cannot read"),
])
def test_broken_transient_prints_nothing(monkeypatch, capsys, tmp_path, case, message):
    if case == "unterminated":
        write(tmp_path, transient(), end="")
    elif case == "renamed":
        write(tmp_path, transient())
        path = tmp_path / "sa_resolve.txt"
        path.write_text(path.read_text().replace("v(outb)", "v(xdut.outb)", 1))
    status, out, err = post(monkeypatch, capsys, "sa_resolve", tmp_path)
    assert (status, out) == (1, "")
    assert message in err
