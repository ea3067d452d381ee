# ----------------------------------------------------------------------------
# test_sizing.py : decks, parsing and choice of the sizing search
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yertime import kits, xschem
from yertime.measure import MeasureError
from yertime.sizing import deck, limits, record, search
from yertime.sizing.deck import Job, Run, SizingError
from yertime.sizing.search import Candidate, Outcome

CASES         = Path(__file__).parent / "cases" / "sizing"
KIT           = kits.load("sky130")
SPECIFICATION = limits.load("sky130")

# names relative to the case folder, compared as text only
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST = "bitcell.spice"

# the two runs behind the cases in good, garbled and missing
CELL = {"access_width": 420, "access_length": 150, "pull_down_width": 1000,
        "pull_down_length": 150, "pull_up_width": 420, "pull_up_length": 150}
RUNS = (Run(CELL, 1.8), Run(dict(CELL, access_width=560), 1.62, read=True, write=False))


def corner(name):
    return next(known for known in SPECIFICATION.corners if known.name == name)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_requirements_come_from_the_limits():
    assert SPECIFICATION.read_limit_mv == 90 and SPECIFICATION.write_limit_mv == 250
    assert SPECIFICATION.read_required_mv == pytest.approx(108)
    assert SPECIFICATION.write_required_mv == pytest.approx(300)
    assert len(SPECIFICATION.points) == 15
    assert [(known.name, known.process, known.temp) for known in SPECIFICATION.corners] == [
        ("tt", "tt", 27), ("ss_hot", "ss", 125), ("ff_cold", "ff", -40),
        ("sf_cold", "sf", -40), ("fs_hot", "fs", 125)]
    assert sorted({point.supply for point in SPECIFICATION.points}) == [1.62, 1.8, 1.98]


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(limits.SpecificationError, match="no row read_snm"):
        limits.load("sky130", path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_text_matches_the_case():
    text = deck.deck_text(KIT, corner("sf_cold"), RUNS, 180, NETLIST, model_library=LIBRARY)
    assert text == (CASES / "deck.sp").read_text()


def test_deck_case_names_relative_paths():
    files = [line.split()[1] for line in (CASES / "deck.sp").read_text().splitlines()
             if line.lower().startswith((".lib", ".include"))]
    assert files
    for name in files:
        assert not Path(name).is_absolute(), name


def test_deck_devices_and_runs():
    text = deck.deck_text(KIT, corner("fs_hot"), RUNS, 180, NETLIST, model_library=LIBRARY)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[2] == "* sizing.sp : bitcell sizing sweeps at one corner"
    assert f".lib {LIBRARY} fs" in lines and ".temp 125" in lines
    assert f".include {NETLIST}" in lines
    assert not [line for line in lines if line.lower().startswith((".subckt", "xm"))]
    assert "vread_a_q  xread_a.q  forced 0" in lines and "vread_b_qb xread_b.qb forced 0" in lines
    assert "xwrite write_bl vdd vdd vdd 0 bitcell" in lines
    assert ".nodeset v(xwrite.q)={supply} v(xwrite.qb)=0" in lines
    assert lines.count("reset") == 2 and lines.count("destroy all") == 2
    assert "alterparam pull_down_width = 1" in lines and "alterparam access_width = 0.56" in lines
    assert "dc vforce 0 1.8 0.01" in lines and "dc vforce 0 1.62 0.009" in lines
    assert "wrdata run_0001.txt v(xread_a.qb) v(xread_b.q)" in lines


def test_deck_needs_every_size():
    sizes = dict(CELL)
    del sizes["pull_up_width"]
    with pytest.raises(SizingError, match="pull_up_width"):
        deck.deck_text(KIT, corner("tt"), (Run(sizes, 1.8),), 180, NETLIST, model_library=LIBRARY)


@pytest.mark.parametrize("netlist, reason", [
    ("absent.spice",  "netlist is missing"),
    ("numbers.spice", "lacks the parameters access_width, access_length"),
    ("ports.spice",   "no .subckt bitcell BL BLB WL VDD VSS"),
])
def test_deck_refuses_a_bad_netlist(tmp_path, netlist, reason):
    job = Job(tmp_path / "run", corner("tt"), RUNS, 180, CASES / "netlist" / netlist)
    with pytest.raises(SizingError, match=reason):
        deck.run_job(KIT, job, strict=True)
    assert not (tmp_path / "run").exists()


def test_failed_netlisting_stops_the_search(monkeypatch):
    def build_parametric(kit_name, build):
        raise xschem.XschemError("bitcell: xschem failed: Symbol not found")

    monkeypatch.setattr(xschem, "build_parametric", build_parametric)
    with pytest.raises(SizingError, match="no bitcell netlist: bitcell: xschem failed"):
        search.bitcell_netlist("sky130", "build")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def test_good_results():
    deck.check_log((CASES / "good" / "ngspice_output.txt").read_text(), "good")
    first, second = deck.collect(CASES / "good", RUNS)
    assert first.read_mv == pytest.approx(406.92, abs=0.01)
    assert first.write_mv == pytest.approx(785.91, abs=0.01)
    assert second.write_mv is None


def test_third_stable_state_fails():
    # access 560 nm at sf_cold 1.62 V: the read curves cross three times mid-way
    second = deck.collect(CASES / "good", RUNS)[1]
    assert second.read_mv == pytest.approx(1.95, abs=0.01)
    assert second.read_mv < SPECIFICATION.read_required_mv


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_results_raise(case):
    with pytest.raises(SizingError, match="run 0"):
        deck.collect(CASES / case, RUNS)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_results_never_pass(case):
    result = Outcome(Candidate(420, 1000, 150), 7.0, CELL)
    point = limits.Point(corner("tt"), 1.8)
    figures = deck.collect(CASES / case, RUNS, strict=False)[0]
    assert isinstance(figures.read_mv, MeasureError) and isinstance(figures.write_mv, MeasureError)
    result.read[point], result.write[point] = figures.read_mv, figures.write_mv
    assert not search.passes(result, SPECIFICATION)
    assert search.choose([result], SPECIFICATION) is None


@pytest.mark.parametrize("log, reason", [
    ("failed/ngspice_output.txt", "ngspice failed"),
    ("stopped/ngspice_output.txt", "stopped before the end"),
])
def test_bad_logs_raise(log, reason):
    with pytest.raises(SizingError, match=reason):
        deck.check_log((CASES / log).read_text(), log)


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def outcome(candidate, area, read_mv, write_mv):
    result = Outcome(candidate, area, candidate.sizes(KIT)["bitcell"])
    for index, point in enumerate(SPECIFICATION.points):
        # the least figure at one point, more elsewhere
        result.read[point] = read_mv + (index != 3) * 50
        result.write[point] = write_mv + (index != 12) * 50
    return result


def test_smallest_area_meeting_both_margins():
    small = outcome(Candidate(420, 980, 150), 7.02, 350, 400)
    large = outcome(Candidate(420, 1000, 150), 7.13, 400, 500)
    failing = outcome(Candidate(420, 420, 150), 5.51, 19, 600)
    for order in ([small, large, failing], [failing, large, small]):
        assert search.choose(order, SPECIFICATION) is small


def test_margins_just_below_the_requirement():
    read_short = outcome(Candidate(420, 980, 150), 7.02, 107.9, 400)
    write_short = outcome(Candidate(420, 1000, 150), 7.13, 400, 299.9)
    exact = outcome(Candidate(420, 1020, 150), 7.24, 108.0, 300.0)
    for order in ([read_short, write_short, exact], [exact, write_short, read_short]):
        assert search.choose(order, SPECIFICATION) is exact
    assert search.choose([read_short, write_short], SPECIFICATION) is None


def test_equal_area_keeps_the_larger_margin():
    balanced = outcome(Candidate(500, 980, 150), 7.02, 300, 500)
    lopsided = outcome(Candidate(420, 980, 150), 7.02, 400, 320)
    for order in ([balanced, lopsided], [lopsided, balanced]):
        assert search.choose(order, SPECIFICATION) is balanced


def test_least_figure_and_its_point():
    result = outcome(Candidate(420, 980, 150), 7.02, 200, 400)
    value, point, error = result.least_read()
    assert (value, point, error) == (200, SPECIFICATION.points[3], None)
    assert result.least_write()[1] == SPECIFICATION.points[12]


def test_ratios():
    bitcell = Candidate(500, 1000, 250).sizes(KIT)["bitcell"]
    assert search.cell_ratio(bitcell) == pytest.approx(2.0)
    assert search.pull_up_ratio(bitcell) == pytest.approx((420 / 250) / (500 / 150))


def test_grid_keeps_the_kit_rules():
    grid = search.candidates(KIT)
    assert len(grid) == len(search.ACCESS_WIDTHS) * len(search.PULL_DOWN_WIDTHS) * len(search.PULL_UP_LENGTHS)
    assert min(candidate.access_width for candidate in grid) >= KIT.DEVICE_MIN_WIDTH
    assert min(candidate.pull_down_width for candidate in grid) >= KIT.DEVICE_MIN_WIDTH
    assert min(candidate.pull_up_length for candidate in grid) >= KIT.DEVICE_MIN_LENGTH
    for values in (search.ACCESS_WIDTHS, search.PULL_DOWN_WIDTHS, search.PULL_UP_LENGTHS):
        assert 10 <= values.step <= 20


# ----------------------------------------------------------------------------
# Search steps
# ----------------------------------------------------------------------------

READ_POINT  = limits.Point(corner("sf_cold"), 1.62)
WRITE_POINT = limits.Point(corner("fs_hot"), 1.62)


def pilot(values):
    # one pilot candidate per value, read figures at the points given
    results = []
    for index, figures in enumerate(zip(*values.values())):
        result = Outcome(Candidate(420, 420 + 20 * index, 150), 5.0, CELL)
        result.read = dict(zip(values, figures))
        results.append(result)
    return results


@pytest.mark.parametrize("first, second, worst, failures, least", [
    # more failures outweigh a lower figure
    ([100, 105, 400], [20, 300, 400], 0, 2, 100),
    # equal failures, the lower figure decides
    ([100, 300, 400], [60, 300, 400], 1, 1, 60),
    # an unmeasured figure counts as a failure
    ([MeasureError("low node above 0.2 VDD"), 300, 400], [200, 300, 400], 0, 1, 300),
])
def test_worst_point(first, second, worst, failures, least):
    points = (READ_POINT, limits.Point(corner("tt"), 1.62))
    results = pilot(dict(zip(points, (first, second))))
    for order in (points, points[::-1]):
        found = search.worst_point(results, SPECIFICATION, lambda result: result.read,
                                   SPECIFICATION.read_required_mv, order)
        assert found == (points[worst], failures, least)


def screened_outcome(pull_down_width, area, read_mv, write_mv):
    result = Outcome(Candidate(420, pull_down_width, 150), area, CELL)
    result.read[READ_POINT], result.write[WRITE_POINT] = read_mv, write_mv
    return result


def test_screen_guard():
    # requirements 108 mV and 300 mV; the screen passes up to 10 mV below them
    read_close  = screened_outcome(980,  5.46, 99.0,  400.0)
    read_short  = screened_outcome(1000, 5.50, 97.0,  400.0)
    write_close = screened_outcome(1020, 5.54, 400.0, 291.0)
    write_short = screened_outcome(1040, 5.58, 400.0, 289.0)
    grid = [write_short, read_close, write_close, read_short]
    for order in (grid, grid[::-1]):
        found = search.Search(KIT, SPECIFICATION)
        search.screen(found, order)
        assert found.screened == [read_close, write_close]
        assert found.reasons == {"read SNM below the requirement": 1,
                                 "write margin below the requirement": 1}


def test_confirmation_goes_on_past_a_failing_batch(monkeypatch, tmp_path):
    phases = []

    def simulate(kit, build, phase, plan, intervals, netlist):
        # the first batch fails the read SNM everywhere, the others meet
        phases.append(phase)
        read_mv = 50.0 if phase == "confirm_0" else 400.0
        for known, entries in plan.items():
            for result, supply, read, write in entries:
                point = limits.Point(known, supply)
                if read:
                    result.read[point] = read_mv
                if write:
                    result.write[point] = 400.0

    monkeypatch.setattr(search, "simulate", simulate)
    found = search.Search(KIT, SPECIFICATION)
    found.screened = [search.outcome(KIT, Candidate(420, 420 + 20 * index, 150))
                      for index in range(3 * search.SHORT_LIST)]
    search.confirm(found, tmp_path)
    assert phases == ["confirm_0", "confirm_1"]
    assert len(found.short_list) == 2 * search.SHORT_LIST
    assert found.chosen is found.short_list[search.SHORT_LIST]
    assert found.chosen.candidate == found.screened[search.SHORT_LIST].candidate


# ----------------------------------------------------------------------------
# Sizes file and command line
# ----------------------------------------------------------------------------

def test_sizes_file_keeps_other_tables(tmp_path):
    path = tmp_path / "sky130.toml"
    shutil.copy(CASES / "sizes.toml", path)
    chosen = Candidate(440, 1000, 170).sizes(KIT)["bitcell"]
    record.write_sizes("sky130", chosen, ["Least read SNM 300.0 mV at sf_cold 1.62 V."],
                       "python -m yertime.sizing --kit sky130", path)
    text = path.read_text()
    table = tomllib.loads(text)
    assert table["bitcell"] == chosen
    assert table["sense_amp"] == {"input_width": 840, "tail_length": 300}
    assert "# the sense amplifier, kept as it is" in text
    assert text.splitlines()[3] == "# Written by python -m yertime.sizing --kit sky130."
    assert "# Least read SNM 300.0 mV at sf_cold 1.62 V." in text


def test_sizes_file_refuses_fractions(tmp_path):
    chosen = dict(Candidate(440, 1000, 170).sizes(KIT)["bitcell"], access_width=440.5)
    with pytest.raises(SizingError, match="access_width"):
        record.write_sizes("sky130", chosen, [], "command", tmp_path / "sky130.toml")


def test_unknown_kit_names_the_known_ones():
    done = subprocess.run([sys.executable, "-m", "yertime.sizing", "--kit", "nokit"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr and "sky130" in done.stderr
