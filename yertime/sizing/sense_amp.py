# ----------------------------------------------------------------------------
# sense_amp.py : sense-amp sizing by Pelgrom estimate and resolve time
# ----------------------------------------------------------------------------

import argparse
import functools
import itertools
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yertime import kits, xschem
from yertime.kits import sizes as sizes_table
from yertime.measure import MeasureError, offset, resolve
from yertime.sizing import limits, pelgrom, record
from yertime.sizing.deck import DONE, WORKERS, SizingError, banner, micrometres, prepare, simulate

ROOT    = Path(__file__).resolve().parents[2]
CELL    = "sense_amp"
COMMAND = "python3 -m yertime.sizing.sense_amp --kit {kit}"

SIZE_KEYS = ("input_a_width", "input_a_length", "input_b_width", "input_b_length",
             "latch_n_width", "latch_n_length", "latch_p_width", "latch_p_length",
             "tail_width", "tail_length")

# rows that set the targets, and the share of each that the design may use
SIGMA_ROW     = "sa_offset_sigma"
RESOLVE_ROW   = "sa_resolve"
SIGMA_SHARE   = 0.5
RESOLVE_GUARD = 0.9

# benches and the data file each writes
OFFSET_BENCH  = ("sa_offset", offset.RECORD)
RESOLVE_BENCH = ("sa_resolve", resolve.TRANSIENT)

# matched pairs, by the width key of the device whose threshold is shifted
PAIRS = {"input": "input_a_width", "latch_n": "latch_n_width", "latch_p": "latch_p_width"}

# threshold shift that finds each pair's share of the offset, V
SHIFT = 0.02

# Shift the threshold on the inner device m<model>, because the kit wraps
# each device in a subcircuit of the model's name.
SHIFTED = "@m.xdut.x{instance}.m{model}[delvto]"

# searched sizes, nm
LATCH_N_WIDTHS  = range(2500, 7001, 250)
LATCH_N_LENGTHS = (200, 250, 300)
LATCH_P_WIDTHS  = (1000, 1500, 2000, 3000)
TAIL_WIDTHS     = (2000, 3000, 4000)

SHORT_LIST = 4    # candidates confirmed at a time

# fingers of each device of a pair, the fewest that common centroid allows
PAIR_FINGERS = 2


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    sigma_mv:    float    # design target of the offset sigma
    samples:     int      # mismatch samples that the sign-off judges
    resolve_ps:  float    # most resolve time at any point
    points:      tuple    # corner and supply points of the resolve row

    @property
    def estimate_mv(self):
        # Hold the estimate one standard error of a sample sigma below the
        # target, because the sign-off judges the sigma of a few samples.
        return self.sigma_mv / (1 + 1 / math.sqrt(2 * (self.samples - 1)))


def spec_row(path, name, key):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or key not in rows[0]:
        raise SizingError(f"{path}: no single row {name} with a {key}")
    return rows[0]


def load_targets(kit_name, limits_file=None, config_file=None):
    limits_file = Path(limits_file) if limits_file else limits.limits_path(kit_name)
    config_file = Path(config_file) if config_file else ROOT / "signoff" / f"sram_{kit_name}.toml"
    try:
        corners = limits.load(kit_name, limits_file).corners
    except limits.SpecificationError as error:
        raise SizingError(str(error)) from None
    sigma = spec_row(limits_file, SIGMA_ROW, "max")
    row = spec_row(config_file, RESOLVE_ROW, "max")
    try:
        points = limits.row_points(row, corners, config_file)
    except limits.SpecificationError as error:
        raise SizingError(str(error)) from None
    if not isinstance(sigma.get("samples"), int) or sigma["samples"] < 2:
        raise SizingError(f"{limits_file}: row {SIGMA_ROW} gives no count of samples")
    return Targets(SIGMA_SHARE * float(sigma["max"]), sigma["samples"], RESOLVE_GUARD * float(row["max"]), points)


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Candidate:
    latch_n_width:  int
    latch_n_length: int
    latch_p_width:  int
    tail_width:     int

    def sizes(self, kit):
        # Keep the input pair at its least size, because it only passes the bitlines before SAE.
        input_width, least_length = PAIR_FINGERS * kit.DEVICE_MIN_WIDTH, kit.DEVICE_MIN_LENGTH
        return {
            "input_a_width":  input_width,
            "input_a_length": least_length,
            "input_b_width":  input_width,
            "input_b_length": least_length,
            "latch_n_width":  self.latch_n_width,
            "latch_n_length": self.latch_n_length,
            "latch_p_width":  self.latch_p_width,
            "latch_p_length": least_length,
            "tail_width":     self.tail_width,
            "tail_length":    least_length,
        }

    def label(self):
        return (f"latch_n {self.latch_n_width}/{self.latch_n_length}, latch_p {self.latch_p_width}, "
                f"tail {self.tail_width}")


def candidates(kit):
    pair_width = PAIR_FINGERS * kit.DEVICE_MIN_WIDTH
    for values, least in ((LATCH_N_WIDTHS, pair_width), (LATCH_N_LENGTHS, kit.DEVICE_MIN_LENGTH),
                          (LATCH_P_WIDTHS, pair_width), (TAIL_WIDTHS, kit.DEVICE_MIN_WIDTH)):
        if min(values) < least or any(value % kit.GRID for value in values):
            raise SizingError(f"grid {tuple(values)} breaks the kit minimum {least} nm or the {kit.GRID} nm grid")
    return [Candidate(*values) for values in
            itertools.product(LATCH_N_WIDTHS, LATCH_N_LENGTHS, LATCH_P_WIDTHS, TAIL_WIDTHS)]


def pilot_candidates(kit):
    # latch_n at the corners of its grid and the centre of every size
    middle = [values[len(values) // 2] for values in
              (LATCH_N_WIDTHS, LATCH_N_LENGTHS, LATCH_P_WIDTHS, TAIL_WIDTHS)]
    ends = [Candidate(width, length, middle[2], middle[3])
            for width in (LATCH_N_WIDTHS[0], LATCH_N_WIDTHS[-1])
            for length in (LATCH_N_LENGTHS[0], LATCH_N_LENGTHS[-1])]
    return ends + [Candidate(*middle)]


# ----------------------------------------------------------------------------
# Netlist and benches
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    instance:   str
    model:      str
    width_key:  str
    length_key: str


@dataclass(frozen=True)
class Bench:
    elements: tuple    # element and parameter lines
    control:  tuple    # lines between .control and .endc
    data:     str      # the file that the control lines write


def devices(text, path="netlist"):
    # devices of the parametric cell, sizes by parameter name
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1] not in "xX":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        keys = [re.fullmatch(r"\{(\w+)\}", values.get(name, "")) for name in ("W", "L")]
        if not all(keys):
            raise SizingError(f"{path}: a size is no parameter name in '{line.strip()}'")
        model = [word for word in words[1:] if "=" not in word][-1]
        found.append(Device(words[0][1:], model, keys[0][1], keys[1][1]))
    used = {key for device in found for key in (device.width_key, device.length_key)}
    if used != set(SIZE_KEYS):
        raise SizingError(f"{path}: the sizes of the cell are {', '.join(sorted(used))}, "
                          f"expected {', '.join(SIZE_KEYS)}")
    return tuple(found)


def area_um2(sizes, cell_devices):
    # summed drawn gate area
    return sum(sizes[device.width_key] * sizes[device.length_key] for device in cell_devices) / 1e6


def shifted_device(cell_devices, pair):
    device = next((device for device in cell_devices if device.width_key == PAIRS[pair]), None)
    if device is None:
        raise SizingError(f"no device of the pair {pair} has the width {PAIRS[pair]}")
    return device


def bench_parts(text, data, path="bench"):
    # the bench without its title, its copy of the cell and .end
    lines = text.splitlines()[1:]
    kept, control, inside, in_cell = [], [], False, False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(f".subckt {CELL} "):
            in_cell = True
        elif in_cell:
            in_cell = word != ".ends"
        elif word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word and word != ".end" and not word.startswith("*"):
            kept.append(line)
    if not control:
        raise SizingError(f"{path}: no .control block")
    if not any(data in line for line in control):
        raise SizingError(f"{path}: the control block writes no {data}")
    return Bench(tuple(kept), tuple(control), data)


def netlists(kit_name, build):
    # the parametric cell and the two benches, netlisted by xschem
    kit = kits.load(kit_name)
    root = Path(build).resolve() / kit.NAME / "sizing_netlists"
    try:
        parametric_tcl = sizes_table.write_kit_tcl(kit.NAME, root / "param" / "kit.tcl", parametric=True)
        plain_tcl = sizes_table.write_kit_tcl(kit.NAME, root / "kit.tcl")
        cell = xschem.netlist(xschem.SOURCE / "cells" / f"{CELL}.sch", "cell", root / f"{CELL}.spice",
                              root / "xschem" / CELL, parametric_tcl.resolve(), parametric=True)
        benches = {}
        for name, data in (OFFSET_BENCH, RESOLVE_BENCH):
            path = xschem.netlist(xschem.SOURCE / "benches" / f"{name}.sch", "bench", root / f"{name}.spice",
                                  root / "xschem" / name, plain_tcl.resolve())
            benches[name] = bench_parts(path.read_text(), data, path)
    except (xschem.XschemError, sizes_table.SizesError) as error:
        raise SizingError(f"no sense-amp netlist: {error}") from None
    return cell, devices(cell.read_text(), cell), benches


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    sizes:   dict
    supply:  float
    shifted: str = None    # the device path whose threshold moves by SHIFT


def output_name(index):
    return f"run_{index:04d}.txt"


def deck_text(corner, runs, bench, netlist, library):
    if not runs:
        raise SizingError(f"no runs for the deck at {corner.name}")
    first = runs[0]
    lines = [f"* sense-amp sizing runs at {corner.name}"]
    lines += banner("sizing.sp", "sense-amp sizing runs at one corner")
    lines += [
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={first.supply:g}",
        ".param " + " ".join(f"{key}={micrometres(first.sizes[key])}" for key in SIZE_KEYS),
        "",
        "* netlisted sense amp, sizes by parameter name",
        f".include {netlist}",
        "",
        *bench.elements,
        "",
        ".control",
    ]
    for index, run in enumerate(runs):
        lines += [
            f"* run {index}",
            f"alterparam vdd = {run.supply:g}",
            *(f"alterparam {key} = {micrometres(run.sizes[key])}" for key in SIZE_KEYS),
            "reset",
        ]
        if run.shifted:
            lines.append(f"alter {run.shifted} = {SHIFT:g}")
        lines += [line.replace(bench.data, output_name(index)) for line in bench.control]
        lines.append("destroy all")
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Job:
    folder: Path
    corner: object
    runs:   tuple
    bench:  Bench
    reader: object     # path, supply -> figure


def run_job(job, netlist, library):
    prepare(job.folder, deck_text(job.corner, job.runs, job.bench, netlist, library))
    simulate(job.folder)
    results = []
    for index, run in enumerate(job.runs):
        try:
            results.append(job.reader(job.folder / output_name(index), run.supply))
        except MeasureError as error:
            results.append(error)
    return results


def run_jobs(jobs, netlist, library, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, netlist, library) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def threshold_sigma_mv(model, width_nm, length_nm, library):
    """Threshold sigma of one single-finger device, mV, from the kit's mismatch terms."""
    paths, texts = pelgrom.kit_files(library)
    body = pelgrom.subcircuit(texts["fet"], model, paths["fet"])
    lines = pelgrom.logical_lines(body)
    values = pelgrom.assignments(lines)
    if pelgrom.THRESHOLD in values:
        return pelgrom.estimate(model, width_nm, length_nm, 1, library).device_sigma_mv
    if width_nm <= 0 or length_nm <= 0:
        raise pelgrom.MismatchError(f"no device: {width_nm} by {length_nm} nm")

    # the random term sits in delvto itself
    section = pelgrom.assignments(line for line in pelgrom.logical_lines(
        pelgrom.library_section(texts["library"], pelgrom.SECTION, paths["library"]))
        if line.lower().startswith(".param"))
    for name in (pelgrom.SWITCH, pelgrom.FACTOR):
        if name not in section:
            raise pelgrom.MismatchError(f"{paths['library']}: section {pelgrom.SECTION} sets no {name}")
    switch = pelgrom.number(section[pelgrom.SWITCH], pelgrom.SWITCH, paths["library"])
    if switch != 1:
        raise pelgrom.MismatchError(f"{paths['library']}: section {pelgrom.SECTION} sets "
                                    f"{pelgrom.SWITCH} = {switch:g}, not 1")
    factor = pelgrom.number(section[pelgrom.FACTOR], pelgrom.FACTOR, paths["library"])
    coefficient_name = pelgrom.COEFFICIENT.format(model=model).lower()
    found = pelgrom.parameters(texts["global"])
    if coefficient_name not in found:
        raise pelgrom.MismatchError(f"{paths['global']}: no parameter {coefficient_name}")
    coefficient = pelgrom.number(found[coefficient_name], coefficient_name, paths["global"])
    if pelgrom.SHIFT not in values:
        raise pelgrom.MismatchError(f"{paths['fet']}: {model} sets neither {pelgrom.THRESHOLD} nor {pelgrom.SHIFT}")
    others = [name for name, expression in values.items()
              if name != pelgrom.SHIFT and pelgrom.SWITCH in expression.lower()]
    if others:
        raise pelgrom.MismatchError(f"{paths['fet']}: {model} also varies {', '.join(others)} with "
                                    f"{pelgrom.SWITCH}, which this estimate leaves out")
    random = [term for term in pelgrom.terms(pelgrom.parse(values[pelgrom.SHIFT], pelgrom.SHIFT, paths["fet"]))
              if "agauss" in pelgrom.calls(term)]
    if len(random) != 1 or not pelgrom.mentions(random[0], pelgrom.SWITCH):
        raise pelgrom.MismatchError(f"{paths['fet']}: {pelgrom.SHIFT} of {model} holds {len(random)} random "
                                    f"terms under {pelgrom.SWITCH}, expected one")
    header = pelgrom.assignments(lines[:1])
    names = {coefficient_name: coefficient, pelgrom.FACTOR: factor, pelgrom.SWITCH: switch,
             "l": length_nm / 1000, "w": width_nm / 1000,
             "mult": pelgrom.number(header.get("mult", "1"), "mult", paths["fet"])}
    spread = (pelgrom.evaluate(random[0], names, paths["fet"], 1.0)
              - pelgrom.evaluate(random[0], names, paths["fet"], 0.0))
    return 1000 * abs(spread)


@dataclass(frozen=True)
class Share:
    pair:            str
    device_sigma_mv: float    # threshold sigma of one device
    sensitivity:     float    # offset per threshold shift of one device

    @property
    def offset_sigma_mv(self):
        # the two devices of a pair vary apart
        return abs(self.sensitivity) * math.sqrt(2) * self.device_sigma_mv


def offset_sigma_mv(shares):
    return math.sqrt(sum(share.offset_sigma_mv ** 2 for share in shares))


def pair_shares(sizes, cell_devices, sensitivities, library):
    shares = []
    for pair, sensitivity in sensitivities.items():
        device = shifted_device(cell_devices, pair)
        sigma = threshold_sigma_mv(device.model, sizes[device.width_key], sizes[device.length_key], library)
        shares.append(Share(pair, sigma, sensitivity))
    return tuple(shares)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    candidate:     Candidate
    sizes:         dict
    area:          float
    sensitivities: dict = field(default_factory=dict)   # pair: offset per shift
    shares:        tuple = ()
    resolve:       dict = field(default_factory=dict)   # point: s, or the error

    @property
    def sigma_mv(self):
        return offset_sigma_mv(self.shares) if self.shares else math.inf

    def slowest(self):
        # slowest point and its time, or the first error
        for point, value in self.resolve.items():
            if not isinstance(value, float):
                return point, value
        if not self.resolve:
            return None, "not simulated"
        point = max(self.resolve, key=lambda point: self.resolve[point])
        return point, self.resolve[point]


def meets(result, targets, points=None):
    points = targets.points if points is None else points
    if result.sigma_mv > targets.estimate_mv:
        return False
    return all(isinstance(result.resolve.get(point), float) and 1e12 * result.resolve[point] <= targets.resolve_ps
               for point in points)


def rank(result):
    # Round the area, because float noise could otherwise break a tie between equal cells.
    return (round(result.area, 6), result.candidate)


def choose(results, targets):
    passing = [result for result in results if meets(result, targets)]
    return min(passing, key=rank) if passing else None


@dataclass
class Search:
    kit:           object
    targets:       Targets
    netlist:       Path
    devices:       tuple
    benches:       dict
    library:       str
    build:         Path
    pilot:         list    = None
    worst:         object  = None    # the screening point
    sensitivities: dict    = None    # least of the pilot, pair: offset per shift
    estimated:     int     = 0
    screened:      list    = None
    short_list:    list    = field(default_factory=list)
    chosen:        Outcome = None
    total:         int     = 0
    times:         dict    = field(default_factory=dict)


def outcome(search, candidate):
    sizes = candidate.sizes(search.kit)
    return Outcome(candidate, sizes, area_um2(sizes, search.devices))


def folder_of(search, phase, name):
    return search.build / "sizing" / search.kit.NAME / CELL / phase / name


def typical_corner(search):
    for point in search.targets.points:
        if point.corner.process == "tt":
            return point.corner
    raise SizingError(f"the row {RESOLVE_ROW} holds no typical corner for the offset runs")


def sensitivity_job(search, phase, results):
    # each pair's device a shifted in turn, at the typical corner and supply
    runs = []
    for result in results:
        for pair in PAIRS:
            device = shifted_device(search.devices, pair)
            runs.append(Run(result.sizes, search.kit.SUPPLY,
                            SHIFTED.format(instance=device.instance, model=device.model)))
    return Job(folder_of(search, phase, "offset"), typical_corner(search), tuple(runs),
               search.benches[OFFSET_BENCH[0]], offset.record_flip)


def resolve_jobs(search, phase, results, points):
    # one deck a corner
    jobs = []
    for corner in dict.fromkeys(point.corner for point in points):
        supplies = [point.supply for point in points if point.corner == corner]
        runs = tuple(Run(result.sizes, supply) for result in results for supply in supplies)
        jobs.append(Job(folder_of(search, phase, corner.name), corner, runs, search.benches[RESOLVE_BENCH[0]],
                        resolve.transient_resolve))
    return jobs


def store_resolve(results, job, values):
    values = iter(values)
    supplies = [run.supply for run in job.runs[:len(job.runs) // len(results)]]
    for result in results:
        for supply in supplies:
            result.resolve[limits.Point(job.corner, supply)] = next(values)


def store_sensitivities(search, results, flips):
    flips = iter(flips)
    for result in results:
        for pair in PAIRS:
            flip = next(flips)
            if not isinstance(flip, float):
                raise SizingError(f"{result.sizes}: offset run of the pair {pair}: {flip}")
            result.sensitivities[pair] = flip / SHIFT
        result.shares = pair_shares(result.sizes, search.devices, result.sensitivities, search.library)


def simulate_outcomes(search, phase, results, points):
    offset_job = sensitivity_job(search, phase, results)
    corner_jobs = resolve_jobs(search, phase, results, points)
    flips, *corner_figures = run_jobs([offset_job, *corner_jobs], search.netlist, search.library)
    store_sensitivities(search, results, flips)
    for job, values in zip(corner_jobs, corner_figures):
        store_resolve(results, job, values)


def worst_point(results, targets):
    # most pilot failures first, then the slowest time
    def severity(point):
        values = [result.resolve.get(point) for result in results]
        times = [value for value in values if isinstance(value, float)]
        failures = sum(1 for value in values if not isinstance(value, float) or 1e12 * value > targets.resolve_ps)
        return (failures, max(times, default=math.inf))
    return max(targets.points, key=severity)


def run_search(kit_name, build="build", log=print):
    kit = kits.load(kit_name)
    targets = load_targets(kit_name)
    netlist, cell_devices, benches = netlists(kit_name, build)
    search = Search(kit, targets, netlist, cell_devices, benches, str(kit.model_library()), Path(build).resolve())
    started = time.monotonic()

    # pilot: sensitivities and every resolve point
    clock = time.monotonic()
    search.pilot = [outcome(search, candidate) for candidate in pilot_candidates(kit)]
    simulate_outcomes(search, "pilot", search.pilot, targets.points)
    search.worst = worst_point(search.pilot, targets)
    search.sensitivities = {pair: min(abs(result.sensitivities[pair]) for result in search.pilot)
                            for pair in PAIRS}
    search.times["pilot"] = time.monotonic() - clock
    log(f"screening point: {search.worst.label()}; pilot offset per shift "
        + ", ".join(f"{pair} {value:.3f}" for pair, value in search.sensitivities.items()))

    # Estimate every candidate with the least pilot sensitivities, so that the
    # screen drops no candidate that its own sensitivities would keep.
    grid = [outcome(search, candidate) for candidate in candidates(kit)]
    search.total = len(grid)
    for result in grid:
        result.shares = pair_shares(result.sizes, cell_devices, search.sensitivities, search.library)
    estimated = sorted((result for result in grid if result.sigma_mv <= targets.estimate_mv), key=rank)
    search.estimated = len(estimated)
    log(f"estimate: {len(estimated)} of {len(grid)} candidates at {targets.estimate_mv:.2f} mV or less")
    if not estimated:
        raise SizingError("no candidate meets the offset estimate")

    # resolve time at the screening point
    clock = time.monotonic()
    halves = [half for half in (estimated[0::2], estimated[1::2]) if half]
    jobs = [resolve_jobs(search, f"screen_{index}", half, (search.worst,))[0] for index, half in enumerate(halves)]
    for half, job, values in zip(halves, jobs, run_jobs(jobs, search.netlist, search.library)):
        store_resolve(half, job, values)
    search.screened = [result for result in estimated if meets(result, targets, (search.worst,))]
    search.times["screen"] = time.monotonic() - clock
    log(f"screen: {len(search.screened)} of {len(estimated)} candidates resolve within "
        f"{targets.resolve_ps:g} ps at {search.worst.label()}")
    if not search.screened:
        raise SizingError("no candidate resolves in time at the screening point")

    # confirm in order of area, with their own sensitivities, at every point
    clock = time.monotonic()
    for batch, first in enumerate(range(0, len(search.screened), SHORT_LIST)):
        short = [outcome(search, result.candidate) for result in search.screened[first:first + SHORT_LIST]]
        simulate_outcomes(search, f"confirm_{batch}", short, targets.points)
        search.short_list += short
        search.chosen = choose(search.short_list, targets)
        if search.chosen:
            break
    search.times["confirm"] = time.monotonic() - clock
    search.times["total"] = time.monotonic() - started
    if search.chosen is None:
        raise SizingError("no screened candidate meets the estimate and the resolve time at every point")
    return search


def estimate_table(kit_name, build="build", table=None):
    """Offset estimate of the sizes table's sense amp, each pair's sensitivity simulated at tt."""
    kit = kits.load(kit_name)
    values = table or sizes_table.load(kit.NAME)[CELL]
    netlist, cell_devices, benches = netlists(kit_name, build)
    search = Search(kit, load_targets(kit_name), netlist, cell_devices, benches, str(kit.model_library()),
                    Path(build).resolve())
    result = Outcome(None, dict(values), area_um2(values, cell_devices))
    job = sensitivity_job(search, "estimate", [result])
    store_sensitivities(search, [result], run_jobs([job], netlist, search.library)[0])
    return result


# ----------------------------------------------------------------------------
# Report and sizes file
# ----------------------------------------------------------------------------

def short_list_lines(search):
    targets = search.targets
    lines = [
        f"short list, smallest area first (required: estimate {targets.estimate_mv:.2f} mV, "
        f"resolve {targets.resolve_ps:g} ps)",
        f"{'latch_n W/L':>12} {'latch_p W':>9} {'tail W':>6} {'area um2':>8} {'estimate mV':>11} "
        f"{'slowest ps':>10}  {'at':<15} result",
    ]
    for result in sorted(search.short_list, key=rank):
        point, value = result.slowest()
        slowest = f"{1e12 * value:10.1f}  {point.label():<15}" if isinstance(value, float) else \
            f"{'failed':>10}  {str(value)[:40]}"
        verdict = "chosen" if result is search.chosen else ("meets" if meets(result, targets) else "fails")
        candidate = result.candidate
        lines.append(
            f"{candidate.latch_n_width:>6}/{candidate.latch_n_length:<5} {candidate.latch_p_width:9d} "
            f"{candidate.tail_width:6d} {result.area:8.3f} {result.sigma_mv:11.2f} {slowest} {verdict}")
    return lines


def estimate_lines(result):
    lines = [f"{'pair':<8} {'device sigma mV':>15} {'offset per shift':>16} {'share mV':>8}"]
    for share in result.shares:
        lines.append(f"{share.pair:<8} {share.device_sigma_mv:15.3f} {share.sensitivity:16.3f} "
                     f"{share.offset_sigma_mv:8.3f}")
    lines.append(f"{'total':<8} {'':>15} {'':>16} {result.sigma_mv:8.3f}")
    return lines


def notes(search):
    chosen, targets = search.chosen, search.targets
    point, value = chosen.slowest()
    return [
        f"Chosen from {search.total} candidates, {search.estimated} within the estimate.",
        f"Offset estimate {chosen.sigma_mv:.2f} mV, at most {targets.estimate_mv:.2f} mV for a target of "
        f"{targets.sigma_mv:g} mV over {targets.samples} samples.",
        f"Slowest resolve {1e12 * value:.1f} ps at {point.label()}, guard {targets.resolve_ps:g} ps.",
        f"Gate area {chosen.area:.3f} um2.",
        f"Search time {search.times['total']:.0f} s, {WORKERS} ngspice processes at a time.",
    ]


def table_lines(values, note_lines, command):
    width = max(len(key) for key in SIZE_KEYS)
    lines = [f"[{CELL}]", f"# Written by {command}."]
    lines += [f"# {note}" for note in note_lines]
    lines += [f"{key:<{width}} = {int(values[key])}" for key in SIZE_KEYS]
    return lines


def sizes_text(old_text, values, note_lines, command):
    # the sense-amp table replaced, every other line kept
    for key in SIZE_KEYS:
        if not isinstance(values.get(key), int) or values[key] <= 0:
            raise SizingError(f"{CELL} {key} = {values.get(key)!r} is not a positive whole number of nm")
    preamble, tables = record.split_tables(old_text)
    lines, placed = list(preamble), False
    for name, table in tables:
        body, after = record.trailing_comments(table)
        if name == CELL:
            body, placed = table_lines(values, note_lines, command), True
        lines += body + after
    if not placed:
        lines += [""] + table_lines(values, note_lines, command)
    text = "\n".join(lines).rstrip("\n") + "\n"
    tomllib.loads(text)
    return text


def write_sizes(kit_name, values, note_lines, command, path=None):
    path = Path(path) if path else sizes_table.sizes_path(kit_name)
    path.write_text(sizes_text(path.read_text() if path.exists() else "", values, note_lines, command))
    table = sizes_table.load(kit_name, path)
    if {key: table[CELL][key] for key in SIZE_KEYS} != {key: values[key] for key in SIZE_KEYS}:
        raise SizingError(f"{path}: the written sizes do not read back")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yertime.sizing.sense_amp",
                                     description="size the sense amp by offset estimate and resolve time")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--write", action="store_true", help=f"write the chosen [{CELL}] table")
    parser.add_argument("--estimate", action="store_true", help=f"only the estimate of the present [{CELL}] table")
    arguments = parser.parse_args(argv)
    try:
        if arguments.estimate:
            for line in estimate_lines(estimate_table(arguments.kit, arguments.build)):
                print(line)
            return 0
        found = run_search(arguments.kit, arguments.build)
    except (kits.UnknownKit, SizingError, MeasureError, pelgrom.MismatchError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in short_list_lines(found):
        print(line)
    print(f"chosen: {found.chosen.candidate.label()}, nm")
    for line in estimate_lines(found.chosen) + notes(found):
        print(line)
    print("phase times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in found.times.items()))
    if arguments.write:
        path = write_sizes(arguments.kit, found.chosen.sizes, notes(found), COMMAND.format(kit=arguments.kit))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
