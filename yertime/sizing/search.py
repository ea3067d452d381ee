# ----------------------------------------------------------------------------
# search.py : bitcell sizing by cell and pull-up ratio
# ----------------------------------------------------------------------------

import itertools
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from yertime import kits, xschem
from yertime.cells.bitcell import area_um2
from yertime.kits.sizes import SizesError
from yertime.sizing import limits
from yertime.sizing.deck import Job, Run, SizingError, run_jobs

# searched sizes, nm, on a 20 nm step
ACCESS_WIDTHS    = range(420, 601, 20)
PULL_DOWN_WIDTHS = range(420, 1401, 20)
PULL_UP_LENGTHS  = range(150, 311, 20)

SCREEN_INTERVALS  = 180    # sweep steps per supply, pilot and screen
CONFIRM_INTERVALS = 1800   # sweep steps per supply, confirmation
SCREEN_GUARD_MV   = 10     # screen passes this far below the requirement
SHORT_LIST        = 8      # candidates confirmed at a time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True, order=True)
class Candidate:
    access_width:    int
    pull_down_width: int
    pull_up_length:  int

    def sizes(self, kit):
        return {"bitcell": {
            "access_width":     self.access_width,
            "access_length":    kit.DEVICE_MIN_LENGTH,
            "pull_down_width":  self.pull_down_width,
            "pull_down_length": kit.DEVICE_MIN_LENGTH,
            "pull_up_width":    kit.DEVICE_MIN_WIDTH,
            "pull_up_length":   self.pull_up_length,
        }}

    def label(self):
        return f"access {self.access_width}, pull-down {self.pull_down_width}, pull-up length {self.pull_up_length}"


def cell_ratio(bitcell):
    access = bitcell["access_width"] / bitcell["access_length"]
    return (bitcell["pull_down_width"] / bitcell["pull_down_length"]) / access


def pull_up_ratio(bitcell):
    access = bitcell["access_width"] / bitcell["access_length"]
    return (bitcell["pull_up_width"] / bitcell["pull_up_length"]) / access


@dataclass
class Outcome:
    candidate: Candidate
    area:      float
    bitcell:   dict
    read:      dict = field(default_factory=dict)   # point: mV, or the error
    write:     dict = field(default_factory=dict)

    @staticmethod
    def least(figures):
        # least figure and its point, or the first error
        for point, value in figures.items():
            if not isinstance(value, (int, float)):
                return None, point, str(value)
        if not figures:
            return None, None, "not simulated"
        point = min(figures, key=lambda point: figures[point])
        return figures[point], point, None

    def least_read(self):
        return self.least(self.read)

    def least_write(self):
        return self.least(self.write)


def candidates(kit):
    minimum_width, minimum_length = kit.DEVICE_MIN_WIDTH, kit.DEVICE_MIN_LENGTH
    for values, least in ((ACCESS_WIDTHS, minimum_width), (PULL_DOWN_WIDTHS, minimum_width),
                          (PULL_UP_LENGTHS, minimum_length)):
        if values.start < least or values.step % kit.GRID or values.step > 20:
            raise SizingError(f"grid {values} breaks the kit minimum {least} nm or the 10 nm to 20 nm step")
    return [Candidate(*values) for values in itertools.product(ACCESS_WIDTHS, PULL_DOWN_WIDTHS, PULL_UP_LENGTHS)]


def pilot_candidates():
    # corners of the grid box and its centre
    middle = [values[len(values) // 2] for values in (ACCESS_WIDTHS, PULL_DOWN_WIDTHS, PULL_UP_LENGTHS)]
    ends = [(values[0], values[-1]) for values in (ACCESS_WIDTHS, PULL_DOWN_WIDTHS, PULL_UP_LENGTHS)]
    return [Candidate(*values) for values in itertools.product(*ends)] + [Candidate(*middle)]


def outcome(kit, candidate):
    sizes = candidate.sizes(kit)
    return Outcome(candidate, area_um2(sizes), sizes["bitcell"])


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def passes(result, specification, guard_mv=0.0):
    read, _, _ = result.least_read()
    write, _, _ = result.least_write()
    return (read is not None and write is not None
            and read >= specification.read_required_mv - guard_mv
            and write >= specification.write_required_mv - guard_mv)


def normalised_margin(result, specification):
    read, _, _ = result.least_read()
    write, _, _ = result.least_write()
    if read is None or write is None:
        return -math.inf
    return min(read / specification.read_required_mv, write / specification.write_required_mv)


def rank(result, specification):
    # Area is rounded so that float noise cannot break a tie between equal cells.
    return (round(result.area, 6), -normalised_margin(result, specification), result.candidate)


def choose(results, specification):
    passing = [result for result in results if passes(result, specification)]
    return min(passing, key=lambda result: rank(result, specification)) if passing else None


# ----------------------------------------------------------------------------
# Simulation phases
# ----------------------------------------------------------------------------

def folder_of(build, kit, phase, corner):
    return Path(build) / "sizing" / kit.NAME / phase / corner.name


def bitcell_netlist(kit_name, build):
    # the netlisted bitcell, its sizes by parameter name
    try:
        return xschem.build_parametric(kit_name, build)
    except (xschem.XschemError, SizesError) as error:
        raise SizingError(f"no bitcell netlist: {error}") from None


def simulate(kit, build, phase, plan, intervals, netlist):
    # plan: corner -> [(outcome, supply, read, write)]
    jobs = []
    for corner, entries in plan.items():
        runs = tuple(Run(result.bitcell, supply, read, write) for result, supply, read, write in entries)
        jobs.append(Job(folder_of(build, kit, phase, corner), corner, runs, intervals, netlist))
    for job, entries, figures in zip(jobs, plan.values(), run_jobs(kit, jobs, strict=False)):
        for (result, supply, read, write), value in zip(entries, figures):
            point = limits.Point(job.corner, supply)
            if read:
                result.read[point] = value.read_mv
            if write:
                result.write[point] = value.write_mv


def full_plan(results, specification):
    plan = {}
    for point in specification.points:
        read, write = point in specification.read_points, point in specification.write_points
        for result in results:
            plan.setdefault(point.corner, []).append((result, point.supply, read, write))
    return plan


def worst_point(results, specification, figures_of, required, points):
    # most pilot failures first, then the least figure
    def severity(point):
        values = [figures_of(result).get(point) for result in results]
        measured = [value for value in values if isinstance(value, (int, float))]
        failures = sum(1 for value in values if not isinstance(value, (int, float)) or value < required)
        return (failures, -min(measured, default=math.inf))
    point = max(points, key=severity)
    failures, least = severity(point)
    return point, failures, -least


@dataclass
class Search:
    kit:           object
    specification: object
    netlist:       Path    = None
    pilot:         list    = None
    read_point:    tuple   = None    # point, pilot failures, least figure
    write_point:   tuple   = None
    reasons:       dict    = field(default_factory=dict)
    screened:      list    = None
    short_list:    list    = field(default_factory=list)
    chosen:        Outcome = None
    times:         dict    = field(default_factory=dict)
    total:         int     = 0


def screen_plan(results, read_point, write_point):
    plan = {}
    for result in results:
        if read_point == write_point:
            plan.setdefault(read_point.corner, []).append((result, read_point.supply, True, True))
            continue
        plan.setdefault(read_point.corner, []).append((result, read_point.supply, True, False))
        plan.setdefault(write_point.corner, []).append((result, write_point.supply, False, True))
    return plan


def screen(search, grid):
    # passing candidates by rank, and a count of each rejection
    specification = search.specification
    search.screened = sorted((result for result in grid if passes(result, specification, SCREEN_GUARD_MV)),
                             key=lambda result: rank(result, specification))
    for result in grid:
        if not passes(result, specification, SCREEN_GUARD_MV):
            reason = screen_reason(result, specification)
            search.reasons[reason] = search.reasons.get(reason, 0) + 1


def confirm(search, build):
    # short lists in rank order until one holds a cell that meets
    kit, specification = search.kit, search.specification
    for batch, first in enumerate(range(0, len(search.screened), SHORT_LIST)):
        short = [outcome(kit, result.candidate) for result in search.screened[first:first + SHORT_LIST]]
        simulate(kit, build, f"confirm_{batch}", full_plan(short, specification), CONFIRM_INTERVALS,
                 search.netlist)
        search.short_list += short
        search.chosen = choose(search.short_list, specification)
        if search.chosen:
            break


def run_search(kit_name, build="build", log=print):
    kit = kits.load(kit_name)
    specification = limits.load(kit_name)
    search = Search(kit, specification, bitcell_netlist(kit_name, build))
    started = time.monotonic()

    # pilot at every point
    clock = time.monotonic()
    search.pilot = [outcome(kit, candidate) for candidate in pilot_candidates()]
    simulate(kit, build, "pilot", full_plan(search.pilot, specification), SCREEN_INTERVALS, search.netlist)
    search.read_point = worst_point(search.pilot, specification, lambda result: result.read,
                                    specification.read_required_mv, specification.read_points)
    search.write_point = worst_point(search.pilot, specification, lambda result: result.write,
                                     specification.write_required_mv, specification.write_points)
    search.times["pilot"] = time.monotonic() - clock
    for name, (point, failures, least) in (("read SNM", search.read_point), ("write margin", search.write_point)):
        log(f"screening point for {name}: {point.label()}, {failures} of {len(search.pilot)} pilot "
            f"candidates fail there, least figure {least:.1f} mV")

    # screen every candidate at the two points
    clock = time.monotonic()
    grid = [outcome(kit, candidate) for candidate in candidates(kit)]
    search.total = len(grid)
    simulate(kit, build, "screen", screen_plan(grid, search.read_point[0], search.write_point[0]),
             SCREEN_INTERVALS, search.netlist)
    search.times["screen"] = time.monotonic() - clock
    screen(search, grid)
    log(f"screen: {len(search.screened)} of {len(grid)} candidates pass")
    for reason, count in sorted(search.reasons.items()):
        log(f"screen: {count} rejected, {reason}")
    if not search.screened:
        raise SizingError("no candidate passes the screen")

    # confirm the short list at every point
    clock = time.monotonic()
    confirm(search, build)
    search.times["confirm"] = time.monotonic() - clock
    search.times["total"] = time.monotonic() - started
    if search.chosen is None:
        raise SizingError("no screened candidate meets both margins at every point")
    return search


def screen_reason(result, specification):
    read, _, read_error = result.least_read()
    write, _, write_error = result.least_write()
    if read_error or write_error:
        # numbers dropped, so that like errors count together
        text = re.sub(NUMBER, "x", (read_error or write_error).split(":")[0])
        return f"{'read' if read_error else 'write'} not measured ({text})"
    if read < specification.read_required_mv - SCREEN_GUARD_MV:
        return "read SNM below the requirement"
    return "write margin below the requirement"


# ----------------------------------------------------------------------------
# One candidate at one point
# ----------------------------------------------------------------------------

def evaluate(sizes, corner, supply, kit_name="sky130", build="build"):
    """Read SNM and write margin, mV, of one cell at one corner and supply."""
    kit = kits.load(kit_name)
    specification = limits.load(kit_name)
    if isinstance(corner, str):
        named = [known for known in specification.corners if known.name == corner]
        if not named:
            raise SizingError(f"unknown corner {corner!r}: the corners are "
                              f"{', '.join(known.name for known in specification.corners)}")
        corner = named[0]
    bitcell = sizes.get("bitcell", sizes)
    job = Job(Path(build) / "sizing" / kit.NAME / "evaluate" / f"{corner.name}_{supply:g}",
              corner, (Run(bitcell, float(supply)),), CONFIRM_INTERVALS, bitcell_netlist(kit_name, build))
    figures = run_jobs(kit, [job], strict=True)[0][0]
    return figures.read_mv, figures.write_mv


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def figure_text(value, point, error):
    if error:
        return f"{'failed':>8}  {error[:40]}"
    return f"{value:8.1f}  {point.label():<15}"


def short_list_lines(search):
    specification = search.specification
    lines = [
        f"short list, smallest area first (required: read SNM {specification.read_required_mv:g} mV, "
        f"write margin {specification.write_required_mv:g} mV)",
        f"{'access':>6} {'pull-down':>9} {'pull-up L':>9} {'cell':>5} {'pull-up':>7} "
        f"{'read SNM mV':>11}  {'at':<15} {'write mV':>8}  {'at':<15} {'area um2':>8}  result",
    ]
    for result in sorted(search.short_list, key=lambda result: rank(result, specification)):
        read, read_point, read_error = result.least_read()
        write, write_point, write_error = result.least_write()
        verdict = "chosen" if result is search.chosen else ("meets" if passes(result, specification) else "fails")
        lines.append(
            f"{result.candidate.access_width:6d} {result.candidate.pull_down_width:9d} "
            f"{result.candidate.pull_up_length:9d} {cell_ratio(result.bitcell):5.2f} "
            f"{pull_up_ratio(result.bitcell):7.2f} "
            f"   {figure_text(read, read_point, read_error)} {figure_text(write, write_point, write_error)} "
            f"{result.area:8.3f}  {verdict}")
    return lines
