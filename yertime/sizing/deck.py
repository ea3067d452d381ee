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
from yertime.measure.table import read_table
from yertime.measure.write import write_trip

DECK        = "sizing.sp"
LOG         = "sizing.log"
DONE        = "sizing runs done"
WORKERS     = 2        # ngspice processes at a time
TIME_LIMIT  = 1200     # seconds for one deck

# vectors of each sweep, after the scale (the forced node)
READ_VECTORS  = ("v(read_a_qb)", "v(read_b_q)")
WRITE_VECTORS = ("v(write_bl)", "v(write_q)", "v(write_qb)")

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


def subcircuit(kit):
    nfet, pfet = kit.DEVICES["nfet"], kit.DEVICES["pfet"]
    return [
        "* bitcell, sizes in um",
        ".subckt bitcell_6t bl blb wl vdd vss q qb",
        f"XM1 q  wl bl  vss {nfet} W={{access_width}}    L={{access_length}}",
        f"XM2 qb wl blb vss {nfet} W={{access_width}}    L={{access_length}}",
        f"XM3 q  qb vss vss {nfet} W={{pull_down_width}} L={{pull_down_length}}",
        f"XM4 qb q  vss vss {nfet} W={{pull_down_width}} L={{pull_down_length}}",
        f"XM5 q  qb vdd vdd {pfet} W={{pull_up_width}}   L={{pull_up_length}}",
        f"XM6 qb q  vdd vdd {pfet} W={{pull_up_width}}   L={{pull_up_length}}",
        ".ends",
    ]


def output_name(index):
    return f"run_{index:04d}.txt"


def vectors(run):
    return (READ_VECTORS if run.read else ()) + (WRITE_VECTORS if run.write else ())


def deck_text(kit, corner, runs, intervals, model_library=None):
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
    lines += [
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f".param supply={first.supply:g}",
        ".param " + " ".join(f"{key}={micrometres(first.sizes[key])}" for key in SIZE_KEYS),
        "",
    ]
    lines += subcircuit(kit)
    lines += [
        "",
        "vsupply vdd    0 {supply}",
        "vforce  forced 0 0",
    ]
    if read:
        lines += [
            "",
            "* read butterfly, curve A forces Q, curve B forces QB",
            "xread_a vdd vdd vdd vdd 0 forced    read_a_qb bitcell_6t",
            "xread_b vdd vdd vdd vdd 0 read_b_q  forced    bitcell_6t",
            ".nodeset v(read_a_qb)={supply} v(read_b_q)={supply}",
        ]
    if write:
        lines += [
            "",
            "* write, BL falls as the forced node rises",
            "ewrite write_bl 0 vol='supply - v(forced)'",
            "xwrite write_bl vdd vdd vdd 0 write_q write_qb bitcell_6t",
            ".nodeset v(write_q)={supply} v(write_qb)=0",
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
    columns = vectors(run)
    table = read_table(Path(folder) / output_name(index), 1 + len(columns))
    forced = table[:, 0]
    column = {name: table[:, position + 1] for position, name in enumerate(columns)}
    measured = {}
    for name, wanted, measure in (
            ("read_mv", run.read, lambda: snm(forced, column["v(read_a_qb)"], column["v(read_b_q)"], run.supply)),
            ("write_mv", run.write, lambda: write_trip(column["v(write_bl)"], column["v(write_q)"],
                                                       column["v(write_qb)"], run.supply))):
        if not wanted:
            continue
        try:
            measured[name] = 1000 * measure()
        except MeasureError as error:
            if strict:
                raise
            measured[name] = error
    return Figures(**measured)


def prepare(folder, text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(text)
    return folder


def simulate(folder):
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(
            ["ngspice", "-b", DECK], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            timeout=TIME_LIMIT, check=False)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran past {TIME_LIMIT} s in {folder}") from None
    text = done.stdout.decode(errors="replace")
    (folder / LOG).write_text(text)
    if done.returncode != 0:
        raise SizingError(f"ngspice exit code {done.returncode} in {folder}")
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


def run_job(kit, job, strict):
    prepare(job.folder, deck_text(kit, job.corner, job.runs, job.intervals))
    simulate(job.folder)
    return collect(job.folder, job.runs, strict)


def run_jobs(kit, jobs, strict=True, workers=WORKERS):
    # one ngspice per job, at most two at a time
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, kit, job, strict) for job in jobs]
        return [future.result() for future in futures]
