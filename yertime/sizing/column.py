# ----------------------------------------------------------------------------
# column.py : hand calculations of the precharge and write path
# ----------------------------------------------------------------------------

import argparse
import csv
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import integrate, interpolate

from yertime import kits
from yertime.kits import sizes
from yertime.measure import MeasureError
from yertime.measure.table import read_traces
from yertime.sizing import bitline
from yertime.sizing.deck import banner, log_errors, micrometres, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[2]

# characterisation at the typical corner
PROCESS     = "tt"
TEMPERATURE = 27
SUPPLY      = 1.8
LIBRARY     = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CASE        = ROOT / "tests" / "cases" / "columns" / "tt"
EXTRACTED   = ROOT / "build" / "extracted"
FOLDER      = ROOT / "build" / "sizing" / "sky130" / "columns_tt"
DECK        = "characterise.sp"
LOG         = "characterise.log"
DONE        = "characterisation done"
COMMAND     = "python3 -m yertime.sizing.column characterise"
TIME_LIMIT  = 120       # seconds for the deck

SWEEP_STEP  = 0.005     # V
GRID_STEP   = 0.02      # V, both axes of the storage-node sweep
FREQUENCIES = (1e6, 1e7)
ROWS        = 16        # bitcells on the bench column
RESTORED    = 0.95      # share of the supply that ends the restore
AGREEMENT   = 0.35      # hand figure within this share of the bench figure

TABLES = {
    "precharge.txt": ("v-sweep", "precharge_current"),
    "path.txt":      ("v-sweep", "path_current"),
    "flip.txt":      ("v-sweep", "flip_current", "access_current", "v(flip_bl)"),
    "storage.txt":   ("frequency", "storage_capacitance"),
}

# extracted cells and the nets of the bitline and the sense line
BITLINE_PARTS = (("bitcell", "BL", ROWS), ("precharge", "BL", 1), ("column_mux", "BL", 1))
SENSE_PARTS   = (("column_mux", "SBL", 1), ("write_driver", "SBL", 1))
STORAGE_NODE  = "q"


class ColumnError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Characterisation deck
# ----------------------------------------------------------------------------

def device(kit, kind, table, size):
    return (f"{kit.DEVICES[kind]} L={micrometres(table[size + '_length'])} "
            f"W={micrometres(table[size + '_width'])} nf=1")


def deck_text(kit, table, library=LIBRARY, supply=SUPPLY):
    cell, mux, driver, precharge = (table[name] for name in ("bitcell", "column_mux", "write_driver", "precharge"))
    access, pull_up = device(kit, "nfet", cell, "access"), device(kit, "pfet", cell, "pull_up")
    pull_down = device(kit, "nfet", cell, "pull_down")
    pull_down_path = device(kit, "nfet", driver, "pull_down")
    points = int(round(supply / SWEEP_STEP))
    lines = [f"* column cells at {PROCESS}"]
    lines += banner(DECK, "currents and storage node of the column cells")
    lines += [
        f".lib {library} {PROCESS}",
        f".temp {TEMPERATURE}",
        f"vsupply vdd 0 {supply:g}",
        "",
        "* precharge finger, gate on ground",
        "vprecharge precharge_bl 0 0",
        f"xprecharge precharge_bl 0 vdd vdd {device(kit, 'pfet', precharge, 'finger')}",
        "",
        "* write path: pass gates, enable and data fingers on",
        f"vpath path_bl 0 {supply:g}",
        f"xpass_n path_bl vdd path_sbl 0 {device(kit, 'nfet', mux, 'nfet')}",
        f"xpass_p path_bl 0 path_sbl vdd {device(kit, 'pfet', mux, 'pfet')}",
        f"xenable path_sbl vdd path_tail 0 {pull_down_path}",
        f"xdata path_tail vdd 0 0 {pull_down_path}",
        "",
        "* written storage node: access into the bitline against the pull-up",
        f"vflip flip_q 0 {supply:g}",
        "vflip_bl flip_bl 0 0",
        f"xflip_up flip_q 0 vdd vdd {pull_up}",
        f"xflip_access flip_bl vdd flip_q 0 {access}",
        "",
        "* gates on the storage node, the far node held low",
        f"vstorage storage_q 0 dc {supply / 2:g} ac 1",
        "vfar storage_qb 0 0",
        f"xstorage_up storage_qb storage_q vdd vdd {pull_up}",
        f"xstorage_down storage_qb storage_q 0 0 {pull_down}",
        "",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vprecharge 0 {supply:g} {SWEEP_STEP:g}",
        "let precharge_current = i(vprecharge)",
        "wrdata precharge.txt precharge_current",
        f"dc vpath 0 {supply:g} {SWEEP_STEP:g}",
        "let path_current = -i(vpath)",
        "wrdata path.txt path_current",
        f"dc vflip 0 {supply:g} {GRID_STEP:g} vflip_bl 0 {supply:g} {GRID_STEP:g}",
        "let flip_current = -i(vflip)",
        "let access_current = i(vflip_bl)",
        "wrdata flip.txt flip_current access_current v(flip_bl)",
        f"ac lin 10 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
        "let storage_capacitance = -imag(i(vstorage)) / (2 * pi * real(frequency))",
        "wrdata storage.txt storage_capacitance",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]
    if points < 10:
        raise ColumnError(f"a supply of {supply:g} V gives only {points} sweep points")
    return "\n".join(lines)


def characterise(kit_name="sky130", case=CASE, folder=FOLDER):
    kit = kits.load(kit_name)
    text = deck_text(kit, sizes.load(kit_name))
    folder, case = Path(folder), Path(case)
    folder = write_deck(folder, DECK, text)
    returncode, log = run_ngspice(folder, DECK, LOG, TIME_LIMIT, ColumnError)
    errors = log_errors(log)
    if returncode != 0 or errors:
        raise ColumnError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or returncode}")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise ColumnError(f"ngspice stopped before the end of the deck in {folder}")
    case.mkdir(parents=True, exist_ok=True)
    for name in (DECK, *TABLES):
        shutil.copyfile(folder / name, case / name)
    (case / "command").write_text(COMMAND + "\n")
    return case


def read_table(case, name):
    try:
        traces = read_traces(Path(case) / name, TABLES[name])
    except MeasureError as error:
        raise ColumnError(str(error)) from None
    return [traces[trace] for trace in TABLES[name]]


# ----------------------------------------------------------------------------
# Capacitance from the extraction
# ----------------------------------------------------------------------------

def junction_capacitance(kit, junction, level, supply, models):
    # p-type junctions sit in the well at VDD, n-type ones on the substrate
    key = (junction.model, junction.length, junction.width)
    if key not in models:
        try:
            models[key] = bitline.read_device_model(kit.model_library(), *key)
        except bitline.BitlineError as error:
            raise ColumnError(str(error)) from None
    model = models[key]
    bias = supply - level if junction.model == kit.DEVICES["pfet"] else level
    try:
        terms = bitline.junction_terms(junction, model, bias, TEMPERATURE)
    except bitline.BitlineError as error:
        raise ColumnError(str(error)) from None
    # Keep the fixed overlap only, because the PMOS bias-dependent part
    # (CGDL) is a few aF a device.
    fixed = (model.cgdo + model.cf) * (junction.width * 1e-6 + model.xw - 2 * model.dwc)
    return sum(terms.values()) + fixed


def net_capacitance(kit, path, net, level, supply, models):
    """Wire and device capacitance of one port net of an extracted cell, F."""
    try:
        extracted = bitline.read_extracted(path, net)
    except bitline.BitlineError as error:
        raise ColumnError(str(error)) from None
    return extracted.wire + sum(junction_capacitance(kit, junction, level, supply, models)
                                for junction in extracted.junctions)


def node_capacitance(kit, path, node, level, supply, models):
    """Wire and junction capacitance of an inner node of an extracted cell, F."""
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"{path}: no extracted netlist (make it with signoff extract)")
    wire, junctions = 0.0, []
    for number, line in bitline.statements(path):
        words = line.split()
        first = words[0].lower()
        where = f"{path}:{number}"
        if first[0] == "c" and node in words[1:3] and words[1] != words[2]:
            try:
                wire += bitline.number(words[3])
            except (bitline.BitlineError, IndexError):
                raise ColumnError(f"{where}: capacitor value is not read") from None
        elif first[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or node not in (nodes[0], nodes[2]):
                continue
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            side = "d" if nodes[0] == node else "s"
            try:
                junctions.append(bitline.Junction(words[0], nodes[4], nodes[1], "", bitline.number(values[f"a{side}"]),
                                                  bitline.number(values[f"p{side}"]), bitline.number(values["w"]),
                                                  bitline.number(values["l"])))
            except (KeyError, bitline.BitlineError):
                raise ColumnError(f"{where}: {words[0]} gives no readable size on {node}") from None
    if not wire or not junctions:
        raise ColumnError(f"{path}: node {node} has no capacitor or no device")
    return wire + sum(junction_capacitance(kit, junction, level, supply, models) for junction in junctions)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Hand:
    supply:               float
    bitline_capacitance:  float   # one bitline, 16 cells, precharge and mux, F
    sense_capacitance:    float   # sense line, mux and write driver, F
    storage_capacitance:  float   # written node, F
    restore_ps:           float
    write_ps:             float
    bitline_at_flip:      float   # V, when the written node reaches VDD/2


def charge_time(voltage, current, low, high, capacitance):
    """Time to move a capacitance from low to high on a current that depends
    on the voltage, by the trapezoid rule on the table."""
    voltage, current = numpy.asarray(voltage, float), numpy.asarray(current, float)
    order = numpy.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if numpy.any(numpy.diff(voltage) <= 0):
        raise ColumnError("the sweep repeats a voltage")
    if not voltage[0] <= low < high <= voltage[-1]:
        raise ColumnError(f"the sweep from {voltage[0]:g} V to {voltage[-1]:g} V does not span {low:g} V to {high:g} V")
    inner = (voltage > low) & (voltage < high)
    points = numpy.concatenate(([low], voltage[inner], [high]))
    flowing = numpy.interp(points, voltage, current)
    if numpy.any(flowing <= 0):
        raise ColumnError(f"the current stops between {low:g} V and {high:g} V")
    return integrate.trapezoid(capacitance / flowing, points)


def storage_grid(node, net, access, bitline_level):
    """Currents of the storage-node sweep on a grid of bitline by node level."""
    node, bitline_level = numpy.asarray(node, float), numpy.asarray(bitline_level, float)
    levels = numpy.unique(bitline_level)
    count = node.size // max(levels.size, 1)
    if levels.size < 2 or count < 2 or count * levels.size != node.size:
        raise ColumnError("the storage-node sweep is no grid of bitline and node levels")
    node_levels = node[:count]
    if numpy.any(numpy.diff(node_levels) <= 0) or not numpy.allclose(node.reshape(levels.size, count), node_levels):
        raise ColumnError("the storage-node sweep does not repeat one node sweep at each bitline level")
    if not numpy.allclose(bitline_level, numpy.repeat(levels, count)):
        raise ColumnError("the bitline levels of the storage-node sweep are out of order")
    shape = (levels.size, count)
    return (interpolate.RegularGridInterpolator((levels, node_levels), numpy.asarray(net, float).reshape(shape)),
            interpolate.RegularGridInterpolator((levels, node_levels), numpy.asarray(access, float).reshape(shape)))


def write_flip(path_voltage, path_current, flip, line, storage, supply):
    """Two-node charge model of the write: the bitline and the sense line
    discharged by the path against the access current, the written node
    discharged by the access against its pull-up, both from VDD; time until
    the node reaches VDD/2, s, and the bitline level then."""
    net, access = flip

    def slopes(_, levels):
        bitline_level, node = numpy.clip(levels, 0, supply)
        drawn = numpy.interp(bitline_level, path_voltage, path_current)
        into_line = access([bitline_level, node])[0]
        return [-(drawn - into_line) / line, -net([bitline_level, node])[0] / storage]

    def halfway(_, levels):
        return levels[1] - supply / 2

    halfway.terminal = True
    halfway.direction = -1
    limit = 100 * line * supply / max(float(numpy.max(path_current)), 1e-12)
    solved = integrate.solve_ivp(slopes, (0, limit), [supply, supply], events=halfway, max_step=limit / 1000)
    if not solved.t_events[0].size:
        raise ColumnError("the written node never reaches VDD/2 in the charge model")
    return float(solved.t_events[0][0]), float(solved.y_events[0][0][0])


def hand(case=CASE, extracted=EXTRACTED, kit_name="sky130", supply=SUPPLY):
    kit = kits.load(kit_name)
    extracted = Path(extracted)
    models = {}
    level = supply / 2

    def parts(listed):
        return sum(count * net_capacitance(kit, extracted / f"{cell}.spice", net, level, supply, models)
                   for cell, net, count in listed)

    line = parts(BITLINE_PARTS)
    sense = parts(SENSE_PARTS)
    _, gates = read_table(case, "storage.txt")
    storage = (node_capacitance(kit, extracted / "bitcell.spice", STORAGE_NODE, level, supply, models)
               + float(numpy.mean(gates)))

    voltage, precharge_current = read_table(case, "precharge.txt")
    restore = charge_time(voltage, precharge_current, level, RESTORED * supply, line)

    path_voltage, path_current = read_table(case, "path.txt")
    flip = storage_grid(*read_table(case, "flip.txt"))
    write, bitline_level = write_flip(path_voltage, path_current, flip, line + sense, storage, supply)
    return Hand(supply, line, sense, storage, 1e12 * restore, 1e12 * write, bitline_level)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def agrees(hand_figure, bench_figure, share=AGREEMENT):
    if bench_figure <= 0 or hand_figure <= 0:
        raise ColumnError(f"figures {hand_figure:g} and {bench_figure:g} must be positive")
    return abs(hand_figure / bench_figure - 1) <= share


def worst_point(path, row, highest=True):
    """Worst value of one row in signoff's spec/values.csv, with its point."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    except OSError as error:
        raise ColumnError(f"{path}: cannot read: {error.strerror}") from None
    except csv.Error as error:
        raise ColumnError(f"{path}: {error}") from None
    if not rows:
        raise ColumnError(f"{path}: no value of {row}")
    try:
        values = [(float(entry["value"]), entry) for entry in rows]
    except (KeyError, TypeError, ValueError):
        raise ColumnError(f"{path}: a value of {row} is not a number") from None
    pick = max if highest else min
    return pick(values, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.sizing.column",
                                     description="hand calculations of the precharge and write path")
    parser.add_argument("command", choices=("characterise", "hand"))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted cells")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterise":
            print(characterise().relative_to(ROOT))
            return 0
        result = hand(extracted=arguments.extracted)
        print(f"bitline_ff = {1e15 * result.bitline_capacitance:.3f}")
        print(f"sense_line_ff = {1e15 * result.sense_capacitance:.3f}")
        print(f"storage_ff = {1e15 * result.storage_capacitance:.3f}")
        print(f"restore_ps = {result.restore_ps:.1f}")
        print(f"write_ps = {result.write_ps:.1f}")
        print(f"bitline_at_flip_mv = {1000 * result.bitline_at_flip:.1f}")
    except (kits.UnknownKit, sizes.SizesError, ColumnError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
