# ----------------------------------------------------------------------------
# sense_amp.py : StrongARM offset estimate and schematic resolve time
# ----------------------------------------------------------------------------

import argparse
import functools
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yertime import kits, xschem
from yertime.cells.sense_amp import FINGERS
from yertime.kits import sizes as sizes_table
from yertime.measure import MeasureError, offset, resolve
from yertime.sizing import limits, pelgrom
from yertime.sizing.deck import (DONE, WORKERS, SizingError, banner, micrometres, output_name, prepare,
                                 simulate, sized_header)

ROOT = Path(__file__).resolve().parents[2]
CELL = "sense_amp"

SIZE_KEYS = ("input_bl_width", "input_bl_length", "input_blb_width", "input_blb_length",
             "latch_n_width", "latch_n_length", "latch_p_width", "latch_p_length",
             "reset_output_width", "reset_output_length", "reset_inner_width", "reset_inner_length",
             "tail_width", "tail_length")

# the row whose points the resolve time is run at
RESOLVE_ROW = "sa_resolve"

# benches and the data file each writes
OFFSET_BENCH  = ("sa_offset", offset.RECORD)
RESOLVE_BENCH = ("sa_resolve", resolve.TRANSIENT)

# matched pairs, by the width key of the device whose threshold is shifted
PAIRS = {"input": "input_bl_width", "latch_n": "latch_n_width", "latch_p": "latch_p_width"}

# the two devices of the input pair
INPUTS = ("input_bl", "input_blb")

# threshold shift that finds each pair's share of the offset, V
SHIFT = 0.02

# Shift the threshold on the inner device m<model>, because the kit wraps
# each device in a subcircuit of the model's name.
SHIFTED = "@m.xdut.x{instance}.m{model}[delvto]"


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


def resolve_points(kit_name, limits_file=None, config_file=None):
    """Corner and supply points of the row sa_resolve."""
    limits_file = Path(limits_file) if limits_file else limits.limits_path(kit_name)
    config_file = Path(config_file) if config_file else ROOT / "signoff" / f"sram_{kit_name}.toml"
    try:
        corners = limits.load(kit_name, limits_file).corners
        table = tomllib.loads(config_file.read_text())
    except (limits.SpecificationError, OSError, ValueError) as error:
        raise SizingError(f"{config_file}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == RESOLVE_ROW]
    if len(rows) != 1:
        raise SizingError(f"{config_file}: no single row {RESOLVE_ROW}")
    try:
        return limits.row_points(rows[0], corners, config_file)
    except limits.SpecificationError as error:
        raise SizingError(str(error)) from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    sizes:   dict
    supply:  float
    shifted: str = None    # the device path whose threshold moves by SHIFT


def deck_text(corner, runs, bench, netlist, library):
    if not runs:
        raise SizingError(f"no runs for the deck at {corner.name}")
    first = runs[0]
    lines = [f"* sense-amp sizing runs at {corner.name}"]
    lines += banner("sizing.sp", "sense-amp sizing runs at one corner")
    lines += sized_header(library, corner, "vdd", first.supply, first.sizes, SIZE_KEYS, netlist, "sense amp")
    lines += [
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


def input_pair(sizes, model, library, fingers=1):
    """Pelgrom estimate of the input pair, each device drawn as fingers of equal width."""
    sigmas = []
    for name in INPUTS:
        width, length = sizes[f"{name}_width"], sizes[f"{name}_length"]
        if width % fingers:
            raise SizingError(f"{name}_width {width} nm does not split into {fingers} fingers")
        sigmas.append(pelgrom.estimate(model, width // fingers, length, fingers, library).device_sigma_mv)
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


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


def pair_shares(sizes, cell_devices, sensitivities, library, fingers=1):
    """Share of each pair, each device drawn as fingers of equal width."""
    shares = []
    for pair, sensitivity in sensitivities.items():
        device = shifted_device(cell_devices, pair)
        width = sizes[device.width_key]
        if width % fingers:
            raise SizingError(f"{device.width_key} {width} nm does not split into {fingers} fingers")
        sigma = threshold_sigma_mv(device.model, width // fingers, sizes[device.length_key], library)
        shares.append(Share(pair, sigma / math.sqrt(fingers), sensitivity))
    return tuple(shares)


@dataclass
class Outcome:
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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    kit:     object
    netlist: Path
    devices: tuple
    benches: dict
    library: str
    build:   Path


def setup(kit_name, build):
    kit = kits.load(kit_name)
    netlist, cell_devices, benches = netlists(kit_name, build)
    return Setup(kit, netlist, cell_devices, benches, str(kit.model_library()), Path(build).resolve())


def folder_of(found, phase, name):
    return found.build / "sizing" / found.kit.NAME / CELL / phase / name


def typical_corner(points):
    for point in points:
        if point.corner.process == "tt":
            return point.corner
    raise SizingError(f"the row {RESOLVE_ROW} holds no typical corner for the offset runs")


def sensitivity_job(found, phase, results, corner):
    # each pair's device a shifted in turn, at the typical corner and supply
    runs = []
    for result in results:
        for pair in PAIRS:
            device = shifted_device(found.devices, pair)
            runs.append(Run(result.sizes, found.kit.SUPPLY,
                            SHIFTED.format(instance=device.instance, model=device.model)))
    return Job(folder_of(found, phase, "offset"), corner, tuple(runs),
               found.benches[OFFSET_BENCH[0]], offset.record_flip)


def resolve_jobs(found, phase, results, points):
    # one deck a corner
    jobs = []
    for corner in dict.fromkeys(point.corner for point in points):
        supplies = [point.supply for point in points if point.corner == corner]
        runs = tuple(Run(result.sizes, supply) for result in results for supply in supplies)
        jobs.append(Job(folder_of(found, phase, corner.name), corner, runs, found.benches[RESOLVE_BENCH[0]],
                        resolve.transient_resolve))
    return jobs


def store_resolve(results, job, values):
    values = iter(values)
    supplies = [run.supply for run in job.runs[:len(job.runs) // len(results)]]
    for result in results:
        for supply in supplies:
            result.resolve[limits.Point(job.corner, supply)] = next(values)


def store_sensitivities(found, results, flips):
    flips = iter(flips)
    for result in results:
        for pair in PAIRS:
            flip = next(flips)
            if not isinstance(flip, float):
                raise SizingError(f"{result.sizes}: offset run of the pair {pair}: {flip}")
            result.sensitivities[pair] = flip / SHIFT
        result.shares = pair_shares(result.sizes, found.devices, result.sensitivities, found.library)


def evaluate(found, tables, points, phase="table", estimate=True, timing=True):
    """Offset shares at tt and resolve times at points of each sizes table."""
    results = [Outcome(dict(table), area_um2(table, found.devices)) for table in tables]
    jobs = []
    if estimate:
        jobs.append(sensitivity_job(found, phase, results, typical_corner(points)))
    corner_jobs = resolve_jobs(found, phase, results, points) if timing else []
    figures = run_jobs(jobs + corner_jobs, found.netlist, found.library)
    if estimate:
        store_sensitivities(found, results, figures.pop(0))
    for job, values in zip(corner_jobs, figures):
        store_resolve(results, job, values)
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def pelgrom_lines(found, table, fingers):
    model = found.kit.DEVICES["nfet"]
    return [
        f"input pair by Pelgrom, one finger a device: {input_pair(table, model, found.library):.3f} mV",
        f"input pair by Pelgrom, {fingers} fingers a device: "
        f"{input_pair(table, model, found.library, fingers):.3f} mV",
    ]


def estimate_lines(result):
    lines = [f"{'pair':<8} {'device sigma mV':>15} {'offset per shift':>16} {'share mV':>8}"]
    for share in result.shares:
        lines.append(f"{share.pair:<8} {share.device_sigma_mv:15.3f} {share.sensitivity:16.3f} "
                     f"{share.offset_sigma_mv:8.3f}")
    lines.append(f"{'total':<8} {'':>15} {'':>16} {result.sigma_mv:8.3f}")
    return lines


def resolve_lines(result):
    lines = []
    for point, value in result.resolve.items():
        shown = f"{1e12 * value:.2f} ps" if isinstance(value, float) else f"failed: {value}"
        lines.append(f"resolve at {point.label()}: {shown}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yertime.sizing.sense_amp",
                                     description="offset estimate and schematic resolve time of the sense amp")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--estimate", action="store_true", help="only the offset estimate at tt")
    arguments = parser.parse_args(argv)
    try:
        table = sizes_table.load(arguments.kit)[CELL]
        points = resolve_points(arguments.kit)
        found = setup(arguments.kit, arguments.build)
        for line in pelgrom_lines(found, table, FINGERS):
            print(line)
        result, = evaluate(found, [table], points, timing=not arguments.estimate)
        drawn = Outcome(result.sizes, result.area, result.sensitivities,
                        pair_shares(result.sizes, found.devices, result.sensitivities, found.library, FINGERS))
    except (kits.UnknownKit, sizes_table.SizesError, SizingError, MeasureError, pelgrom.MismatchError,
            RuntimeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = estimate_lines(result) + [f"with {FINGERS} fingers a device, as drawn:"] + estimate_lines(drawn)
    for line in lines + resolve_lines(result):
        print(line)
    failed = [value for value in result.resolve.values() if not isinstance(value, float)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
