# ----------------------------------------------------------------------------
# deck.py : ngspice decks of the butterfly and write sweeps
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yertime.measure import MeasureError
from yertime.measure.butterfly import snm
from yertime.measure.table import read_traces
from yertime.measure.write import write_trip

DECK        = "sizing.sp"
LOG         = "sizing.log"
DONE        = "sizing runs done"
WORKERS     = 2        # ngspice processes at a time
TIME_LIMIT  = 1200     # seconds for one deck

# the included cell and the command that netlists it
SUBCIRCUIT = "bitcell"
NETLISTER  = "python -m yertime.xschem --kit {kit} --parametric"

# vectors of each sweep, after the scale (the forced node)
READ_VECTORS  = ("v(xread_a.qb)", "v(xread_b.q)")
WRITE_VECTORS = ("v(write_bl)", "v(xwrite.q)", "v(xwrite.qb)")

SIZE_KEYS = ("access_width", "access_length", "pull_down_width",
             "pull_down_length", "pull_up_width", "pull_up_length")

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|no such vector|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open|"
    r"could not find a valid|^Too (few|many) parameters for subcircuit|doAnalyses:",
    re.M)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    sizes:  dict     # the bitcell table, nm
    supply: float
    read:   bool = True
    write:  bool = True


@dataclass(frozen=True)
class Figures:
    read_mv:  float = None
    write_mv: float = None


def banner(name, description, mark="*"):
    rule = f"{mark} " + "-" * 76
    return [rule, f"{mark} {name} : {description}", rule]


def micrometres(nanometres):
    return f"{nanometres / 1000:g}"


def check_sizes(sizes):
    missing = [key for key in SIZE_KEYS if key not in sizes]
    if missing:
        raise SizingError(f"bitcell sizes lack {', '.join(missing)}")


def check_netlist(kit, path):
    # the included cell, its sizes by parameter name
    path = Path(path)
    make = NETLISTER.format(kit=kit.NAME)
    try:
        text = path.read_text()
    except OSError:
        raise SizingError(f"{path}: the {SUBCIRCUIT} netlist is missing; make it with: {make}") from None
    if not re.search(rf"(?mi)^\.subckt {SUBCIRCUIT} BL BLB WL VDD VSS\s*$", text):
        raise SizingError(f"{path}: no .subckt {SUBCIRCUIT} BL BLB WL VDD VSS; make it with: {make}")
    missing = [key for key in SIZE_KEYS if f"{{{key}}}" not in text]
    if missing:
        raise SizingError(f"{path}: the {SUBCIRCUIT} netlist lacks the parameters {', '.join(missing)}; "
                          f"make it with: {make}")


def output_name(index):
    return f"run_{index:04d}.txt"


def vectors(run):
    return (READ_VECTORS if run.read else ()) + (WRITE_VECTORS if run.write else ())


def sized_header(library, corner, supply_name, supply, sizes, keys, netlist, cell):
    """Models, temperature, supply and sizes by parameter name, and the netlisted cell."""
    return [
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f".param {supply_name}={supply:g}",
        ".param " + " ".join(f"{key}={micrometres(sizes[key])}" for key in keys),
        "",
        f"* netlisted {cell}, sizes by parameter name",
        f".include {netlist}",
        "",
    ]


def deck_text(kit, corner, runs, intervals, netlist, model_library=None):
    if not runs:
        raise SizingError(f"no runs for the deck at {corner.name}")
    for run in runs:
        check_sizes(run.sizes)
    read = any(run.read for run in runs)
    write = any(run.write for run in runs)
    library = model_library or kit.model_library()
    first = runs[0]

    lines = [f"* bitcell sizing sweeps at {corner.name}"]
    lines += banner(DECK, "bitcell sizing sweeps at one corner")
    lines += sized_header(library, corner, "supply", first.supply, first.sizes, SIZE_KEYS, netlist, "bitcell")
    lines += [
        "vsupply vdd    0 {supply}",
        "vforce  forced 0 0",
    ]
    if read:
        lines += [
            "",
            "* read butterfly, curve A forces Q, curve B forces QB",
            f"xread_a    vdd vdd vdd vdd 0 {SUBCIRCUIT}",
            f"xread_b    vdd vdd vdd vdd 0 {SUBCIRCUIT}",
            "vread_a_q  xread_a.q  forced 0",
            "vread_b_qb xread_b.qb forced 0",
            ".nodeset v(xread_a.qb)={supply} v(xread_b.q)={supply}",
        ]
    if write:
        lines += [
            "",
            "* write, BL falls as the forced node rises",
            "ewrite write_bl 0 vol='supply - v(forced)'",
            f"xwrite write_bl vdd vdd vdd 0 {SUBCIRCUIT}",
            ".nodeset v(xwrite.q)={supply} v(xwrite.qb)=0",
        ]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, run in enumerate(runs):
        sizes = run.sizes
        # Each run destroys its plot, so that a failed sweep leaves no vectors behind.
        lines += [
            f"* run {index}",
            f"alterparam supply = {run.supply:g}",
            *(f"alterparam {key} = {micrometres(sizes[key])}" for key in SIZE_KEYS),
            "reset",
            f"dc vforce 0 {run.supply:g} {run.supply / intervals:.9g}",
            f"wrdata {output_name(index)} " + " ".join(vectors(run)),
            "destroy all",
        ]
    lines += [
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def check_log(text, folder):
    found = log_errors(text)
    if found:
        raise SizingError(f"ngspice failed in {folder}: {'; '.join(found[:3])}")
    if not any(line.strip() == DONE for line in text.splitlines()):
        raise SizingError(f"ngspice stopped before the end of its runs in {folder}")


def figures(folder, index, run, strict=True):
    # figures of one run from its table, each figure or its error
    column = read_traces(Path(folder) / output_name(index), ("v-sweep",) + vectors(run))
    forced = column["v-sweep"]
    measured = {}
    for name, wanted, measure in (
            ("read_mv", run.read, lambda: snm(forced, *(column[vector] for vector in READ_VECTORS), run.supply)),
            ("write_mv", run.write, lambda: write_trip(*(column[vector] for vector in WRITE_VECTORS),
                                                       run.supply))):
        if not wanted:
            continue
        try:
            measured[name] = 1000 * measure()
        except MeasureError as error:
            if strict:
                raise
            measured[name] = error
    return Figures(**measured)


def write_deck(folder, deck, text, fresh=True):
    # deck and the one-thread settings in a folder of its own
    folder = Path(folder)
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(text)
    return folder


def run_ngspice(folder, deck, log, time_limit, error=None):
    """Run ngspice on one deck in folder, keep its output in log, and give the exit code and output."""
    error = error or SizingError
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            timeout=time_limit, check=False)
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {time_limit} s in {folder}") from None
    text = done.stdout.decode(errors="replace")
    (folder / log).write_text(text)
    return done.returncode, text


def prepare(folder, text):
    return write_deck(folder, DECK, text)


def simulate(folder):
    code, text = run_ngspice(folder, DECK, LOG, TIME_LIMIT)
    if code != 0:
        raise SizingError(f"ngspice exit code {code} in {folder}")
    check_log(text, folder)
    return text


def collect(folder, runs, strict=True):
    # figures of every run, errors kept unless strict
    results = []
    for index, run in enumerate(runs):
        try:
            results.append(figures(folder, index, run, strict))
        except MeasureError as error:
            if strict:
                raise SizingError(f"{folder}: run {index}: {error}") from None
            results.append(Figures(error if run.read else None, error if run.write else None))
    return results


@dataclass(frozen=True)
class Job:
    folder:    Path
    corner:    object
    runs:      tuple
    intervals: int
    netlist:   Path


def run_job(kit, job, strict):
    check_netlist(kit, job.netlist)
    prepare(job.folder, deck_text(kit, job.corner, job.runs, job.intervals, job.netlist))
    simulate(job.folder)
    return collect(job.folder, job.runs, strict)


def run_jobs(kit, jobs, strict=True, workers=WORKERS):
    # one ngspice per job, at most two at a time
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, kit, job, strict) for job in jobs]
        return [future.result() for future in futures]
