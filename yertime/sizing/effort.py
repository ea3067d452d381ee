# ----------------------------------------------------------------------------
# effort.py : logical-effort sizing and delay of driver chains
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from yertime import kits
from yertime.kits import sizes as size_table
from yertime.sizing.bitline import BitlineError, number, statements

STAGE_EFFORT = 4
UNIT_CELL    = "fo4_inverter"
ACCESS_GATES = 2      # access devices of one bitcell on its wordline

# figures of the fo4 bench
FO4_FIGURES = ("tau_ps", "fo4_ps", "p_inv", "input_ff")
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# series devices of each gate input, NMOS then PMOS, and the inputs
STACKS = {
    "inverter": (1, 1),
    "nand2":    (2, 1),
    "nand3":    (3, 1),
    "nor2":     (1, 2),
}
INPUTS = {"inverter": 1, "nand2": 2, "nand3": 3, "nor2": 2}

COMMAND = ("python3 -m yertime.sizing.effort --kit {kit} --fo4 {fo4} --unit {unit} --netlist {netlist}"
           " --net {net} --columns {columns} --first {first}")
FO4_RUN = "signoff sim signoff/sram_KIT.toml fo4 --corner tt"


class EffortError(ValueError):
    pass


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EffortError(f"{name} {value!r} is not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Unit inverter of the kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    tau_ps:        float
    parasitic:     float    # p_inv, in tau
    input_ff:      float    # simulated, wiring of the input included
    input_wire_ff: float    # extracted wiring of the input
    nmos_width:    int      # nm
    pmos_width:    int      # nm

    @property
    def ratio(self):
        return self.pmos_width / self.nmos_width

    @property
    def fo4_ps(self):
        return self.tau_ps * (STAGE_EFFORT + self.parasitic)

    @property
    def gate_ff_per_um(self):
        gate = self.input_ff - self.input_wire_ff
        if gate <= 0:
            raise EffortError(f"input wiring {self.input_wire_ff:g} fF is no less than the input {self.input_ff:g} fF")
        return gate / ((self.nmos_width + self.pmos_width) / 1000)


def read_fo4(path):
    """Figures of one fo4 bench run, from its 'name = number' lines."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise EffortError(f"{path}: {error.strerror}; run {FO4_RUN}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in FO4_FIGURES:
            continue
        name, text = match.groups()
        try:
            value = number(text)
        except BitlineError:
            raise EffortError(f"{path}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise EffortError(f"{path}: {name} = '{text}' is not finite")
        if name in found and found[name] != value:
            raise EffortError(f"{path}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in FO4_FIGURES if name not in found]
    if missing:
        raise EffortError(f"{path}: no {', '.join(missing)} in the fo4 run")
    for name in ("tau_ps", "fo4_ps", "input_ff"):
        positive(found[name], name)
    if found["p_inv"] < 0:
        raise EffortError(f"{path}: p_inv {found['p_inv']:g} is negative")
    return found


def unit_from(figures, sizes, input_wire_ff):
    table = sizes[UNIT_CELL]
    return Unit(tau_ps=figures["tau_ps"], parasitic=figures["p_inv"], input_ff=figures["input_ff"],
                input_wire_ff=input_wire_ff, nmos_width=table["pull_down_width"],
                pmos_width=table["pull_up_width"])


def fit(delays):
    """tau and p of d = tau (h + p), least squares over (fan-out, delay in ps) pairs."""
    points = [(positive(float(fan_out), "fan-out"), positive(float(delay), "delay")) for fan_out, delay in delays]
    if len({fan_out for fan_out, _ in points}) < 2:
        raise EffortError("a fit of tau and p needs two fan-outs or more")
    count = len(points)
    mean_h = sum(fan_out for fan_out, _ in points) / count
    mean_d = sum(delay for _, delay in points) / count
    slope = (sum((fan_out - mean_h) * (delay - mean_d) for fan_out, delay in points)
             / sum((fan_out - mean_h) ** 2 for fan_out, _ in points))
    if slope <= 0:
        raise EffortError(f"delay falls with fan-out (slope {slope:g} ps)")
    return slope, (mean_d - slope * mean_h) / slope


# ----------------------------------------------------------------------------
# Logical effort
# ----------------------------------------------------------------------------

def logical_effort(gate, ratio):
    """Input capacitance over the unit inverter's, at equal drive, PMOS/NMOS width ratio given."""
    if gate not in STACKS:
        raise EffortError(f"gate {gate!r} is none of {', '.join(STACKS)}")
    nmos, pmos = STACKS[gate]
    return (nmos + pmos * positive(ratio, "ratio")) / (1 + ratio)


def parasitic_delay(gate, p_inv):
    if gate not in INPUTS:
        raise EffortError(f"gate {gate!r} is none of {', '.join(INPUTS)}")
    return INPUTS[gate] * p_inv


def stage_count(path_effort):
    """Stages nearest log4 of the path effort, halves rounded up, one at least."""
    effort = positive(path_effort, "path effort")
    return max(1, math.floor(math.log(effort, STAGE_EFFORT) + 0.5))


@dataclass(frozen=True)
class Stage:
    gate:       str
    input_ff:   float
    drive:      float    # multiple of the unit inverter's drive
    nmos_width: int      # nm, each NMOS
    pmos_width: int      # nm, each PMOS
    delay_ps:   float


@dataclass(frozen=True)
class Chain:
    load_ff:      float
    input_ff:     float
    path_effort:  float
    stage_effort: float
    stages:       tuple

    @property
    def delay_ps(self):
        return sum(stage.delay_ps for stage in self.stages)


def width(value, grid):
    return max(grid, math.ceil(value / grid - 1e-9) * grid)


def size_chain(load_ff, input_ff, unit, first="inverter", grid=5, stages=None):
    """Chain of a first gate and inverters into load_ff, from input_ff at its input.

    stages fixes the stage count, for a chain that must keep its polarity;
    by default it is the count nearest log4 of the path effort.
    """
    load = positive(load_ff, "load")
    source = positive(input_ff, "input capacitance")
    efforts = logical_effort(first, unit.ratio)
    path_effort = efforts * load / source
    if stages is None:
        count = stage_count(path_effort)
    elif isinstance(stages, int) and not isinstance(stages, bool) and stages >= 1:
        count = stages
    else:
        raise EffortError(f"stage count {stages!r} is not a whole number of one or more")
    effort = path_effort ** (1 / count)
    gates = (first,) + ("inverter",) * (count - 1)

    # inputs from the load backwards
    stages, driven = [], load
    for gate in reversed(gates):
        gate_effort = logical_effort(gate, unit.ratio)
        stage_input = gate_effort * driven / effort
        drive = stage_input / (gate_effort * unit.input_ff)
        nmos, pmos = STACKS[gate]
        stages.append(Stage(gate=gate, input_ff=stage_input, drive=drive,
                            nmos_width=width(drive * nmos * unit.nmos_width, grid),
                            pmos_width=width(drive * pmos * unit.pmos_width, grid),
                            delay_ps=unit.tau_ps * (effort + parasitic_delay(gate, unit.parasitic))))
        driven = stage_input
    return Chain(load_ff=load, input_ff=source, path_effort=path_effort, stage_effort=effort,
                 stages=tuple(reversed(stages)))


# ----------------------------------------------------------------------------
# Load of an extracted net
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NetLoad:
    net:     str
    wire_ff: float
    gates:   int
    gate_um: float    # summed gate width

    def gate_ff(self, gate_ff_per_um):
        return self.gate_um * positive(gate_ff_per_um, "gate capacitance per um")

    def total_ff(self, gate_ff_per_um):
        return self.wire_ff + self.gate_ff(gate_ff_per_um)

    def scaled(self, share):
        return NetLoad(self.net, self.wire_ff * share, self.gates, self.gate_um * share)


def read_net(path, net):
    """Extracted capacitors on net, and the count and width of the gates on it."""
    path = Path(path)
    if not path.is_file():
        raise EffortError(f"{path}: no extracted netlist (signoff run --only pex, or signoff extract)")
    try:
        lines = statements(path)
    except BitlineError as error:
        raise EffortError(str(error)) from None
    key = net.lower()
    wire, gates, gate_um, cells = 0.0, 0, 0.0, 0
    for line_number, line in lines:
        where = f"{path}:{line_number}"
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            cells += 1
            if cells > 1:
                raise EffortError(f"{where}: a second subcircuit; the reader takes a flat netlist")
        elif first.startswith("."):
            continue
        elif first[0] == "c":
            if len(words) < 4:
                raise EffortError(f"{where}: capacitor without two nets and a value")
            try:
                value = number(words[3])
            except BitlineError:
                raise EffortError(f"{where}: capacitor value '{words[3]}' is not read") from None
            if not math.isfinite(value) or value < 0:
                raise EffortError(f"{where}: capacitor value '{words[3]}' is not read")
            ends = [word.lower() for word in words[1:3]]
            if key in ends and ends[0] != ends[1]:
                wire += value * 1e15
        elif first[0] in "xm":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if key not in nodes[:-1]:
                continue
            if len(nodes) != 5:
                raise EffortError(f"{where}: {words[0]} on {net} is not a four-terminal device")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    name, _, text = word.partition("=")
                    try:
                        parameters[name.lower()] = number(text)
                    except BitlineError:
                        raise EffortError(f"{where}: {name} = '{text}' is not a number") from None
            if nodes[1] != key:
                continue
            if parameters.get("w", 0) <= 0 or parameters.get("l", 0) <= 0:
                raise EffortError(f"{where}: {words[0]} gives no width and length")
            multiplier = parameters.get("m", 1) * parameters.get("mult", 1)
            gates += 1
            gate_um += parameters["w"] * multiplier
        elif first[0] == "r" and key in (word.lower() for word in words[1:3]):
            raise EffortError(f"{where}: a resistor on {net}; the reader takes a lumped net")
    if cells == 0:
        raise EffortError(f"{path}: no subcircuit")
    if wire == 0 and gates == 0:
        raise EffortError(f"{path}: no capacitor and no gate on {net}")
    return NetLoad(net=net, wire_ff=wire, gates=gates, gate_um=gate_um)


def net_capacitance(path, net, gate_ff_per_um):
    """Total capacitance on net, fF: extracted capacitors and gates at gate_ff_per_um."""
    return read_net(path, net).total_ff(gate_ff_per_um)


def row_load(load, columns):
    """Load of a row of columns cells, from a net whose gates are ACCESS_GATES a cell."""
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1:
        raise EffortError(f"column count {columns!r} is not a whole number of one or more")
    cells, rest = divmod(load.gates, ACCESS_GATES)
    if rest or cells == 0:
        raise EffortError(f"{load.net} carries {load.gates} gates, not {ACCESS_GATES} a cell")
    return cells, load.scaled(columns / cells)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(arguments, unit, measured, load, cells, row, chain):
    per_um = unit.gate_ff_per_um
    lines = [f"command: {COMMAND.format(**vars(arguments))}",
             f"fo4 run: {arguments.fo4}",
             f"unit inverter: {arguments.unit}, input wiring {unit.input_wire_ff:.3f} fF",
             f"netlist: {arguments.netlist}, net {load.net}, {load.gates} gates over {cells} cells", "",
             "| Figure | Value |", "|---|---:|",
             f"| tau | {unit.tau_ps:.2f} ps |",
             f"| FO4 delay, simulated | {measured:.1f} ps |",
             f"| FO4 delay, tau (4 + p_inv) | {unit.fo4_ps:.1f} ps |",
             f"| p_inv | {unit.parasitic:.3f} |",
             f"| unit inverter input | {unit.input_ff:.3f} fF |",
             f"| PMOS/NMOS width | {unit.pmos_width} / {unit.nmos_width} nm, {unit.ratio:.2f} |",
             f"| gate capacitance | {per_um:.3f} fF/um |", "",
             "| Gate | Logical effort | Parasitic delay |", "|---|---:|---:|"]
    for gate in STACKS:
        lines.append(f"| {gate} | {logical_effort(gate, unit.ratio):.3f} | "
                     f"{parasitic_delay(gate, unit.parasitic):.3f} |")
    lines += ["", f"| Load of {load.net} | {cells} cells on the net | {arguments.columns} cells |",
              "|---|---:|---:|",
              f"| wire | {load.wire_ff:.2f} fF | {row.wire_ff:.2f} fF |",
              f"| gates | {load.gate_um:.2f} um, {load.gate_ff(per_um):.2f} fF | "
              f"{row.gate_um:.2f} um, {row.gate_ff(per_um):.2f} fF |",
              f"| total | {load.total_ff(per_um):.2f} fF | {row.total_ff(per_um):.2f} fF |", "",
              f"path effort {chain.path_effort:.2f}, {len(chain.stages)} stages, stage effort {chain.stage_effort:.2f}",
              "", "| Stage | Gate | Input | Drive | NMOS width | PMOS width | Delay |",
              "|---:|---|---:|---:|---:|---:|---:|"]
    for index, stage in enumerate(chain.stages, 1):
        lines.append(f"| {index} | {stage.gate} | {stage.input_ff:.2f} fF | {stage.drive:.2f} | "
                     f"{stage.nmos_width} nm | {stage.pmos_width} nm | {stage.delay_ps:.1f} ps |")
    lines.append(f"estimated delay {chain.delay_ps:.1f} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yertime.sizing.effort",
                                     description="size a driver chain into an extracted net by logical effort")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--fo4", required=True, help="run log of the fo4 bench")
    parser.add_argument("--unit", required=True, help=f"flat extracted netlist of {UNIT_CELL}")
    parser.add_argument("--netlist", required=True, help="flat extracted netlist of the driven cell")
    parser.add_argument("--net", required=True)
    parser.add_argument("--columns", type=int, required=True, help="cells of the row to be driven")
    parser.add_argument("--first", default="nand2", choices=tuple(STACKS))
    parser.add_argument("--input-ff", type=float, help="input capacitance of the chain, default the unit inverter's")
    parser.add_argument("--stages", type=int, help="stage count, default the one nearest log4 of the path effort")
    arguments = parser.parse_args(argv)
    try:
        kit = kits.load(arguments.kit)
        figures = read_fo4(arguments.fo4)
        unit = unit_from(figures, size_table.load(arguments.kit), read_net(arguments.unit, "A").wire_ff)
        load = read_net(arguments.netlist, arguments.net)
        cells, row = row_load(load, arguments.columns)
        source = unit.input_ff if arguments.input_ff is None else arguments.input_ff
        chain = size_chain(row.total_ff(unit.gate_ff_per_um), source, unit, arguments.first, kit.GRID,
                           arguments.stages)
    except (EffortError, kits.UnknownKit, size_table.SizesError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(arguments, unit, figures["fo4_ps"], load, cells, row, chain))
    return 0


if __name__ == "__main__":
    sys.exit(main())
