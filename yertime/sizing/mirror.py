# ----------------------------------------------------------------------------
# mirror.py : hand calculation of the current-mirror ratio error
# ----------------------------------------------------------------------------

import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import optimize, stats

from yertime import kits
from yertime.kits import sizes
from yertime.measure import MeasureError
from yertime.measure.table import read_traces
from yertime.sizing.deck import banner, log_errors, micrometres, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[2]
CELL = "current_mirror"

# the bench's reference current, A
REFERENCE_CURRENT = 20e-6

# characterisation at the typical corner
PROCESS      = "tt"
TEMPERATURE  = 27
LIBRARY      = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CASE         = ROOT / "tests" / "cases" / "primitives" / "mirror_tt"
FOLDER       = ROOT / "build" / "sizing" / "sky130" / "mirror_tt"
DECK         = "characterise.sp"
LOG          = "characterise.log"
DIODE_TABLE  = "diode.txt"
OUTPUT_TABLE = "output.txt"
TRACES       = {DIODE_TABLE: ("v-sweep", "i(vdiode)"), OUTPUT_TABLE: ("v-sweep", "drain_current")}
DONE         = "characterisation done"
COMMAND      = "python3 -m yertime.sizing.mirror characterise"
TIME_LIMIT   = 120      # seconds for the deck

# sweeps, V
GATE_START  = 0.4
GATE_STOP   = 1.2
GATE_STEP   = 0.002
DRAIN_STOP  = 1.98
DRAIN_STEP  = 0.005

# half width of the straight-line fit for the output conductance, V
FIT_HALF_WIDTH = 0.05

# the output sweep must carry the bias current at V_DS = V_GS within this share
BIAS_TOLERANCE = 0.002

SUPPLIES = (1.62, 1.80, 1.98)


class MirrorError(ValueError):
    pass


@dataclass(frozen=True)
class Mirror:
    finger_width_nm:   int
    length_nm:         int
    reference_fingers: int
    output_fingers:    int

    @property
    def ratio(self):
        return self.output_fingers / self.reference_fingers

    @property
    def finger_current(self):
        return REFERENCE_CURRENT / self.reference_fingers


@dataclass(frozen=True)
class Hand:
    supply:          float
    output_voltage:  float
    gate_voltage:    float
    conductance:     float   # output conductance of one finger at the output voltage, S
    drain_current:   float   # one output finger at the output voltage, A
    lambda_per_volt: float

    @property
    def ratio_error_pct(self):
        gain = (1 + self.lambda_per_volt * self.output_voltage) / (1 + self.lambda_per_volt * self.gate_voltage)
        return 100 * (gain - 1)


def drawn_mirror(kit_name="sky130", sizes_path=None):
    table = sizes.load(kit_name, sizes_path)
    if CELL not in table:
        raise MirrorError(f"the sizes of {kit_name} hold no [{CELL}]")
    keys = ("finger_width", "length", "reference_fingers", "output_fingers")
    missing = [key for key in keys if key not in table[CELL]]
    if missing:
        raise MirrorError(f"[{CELL}] lacks {', '.join(missing)}")
    return Mirror(*(table[CELL][key] for key in keys))


# ----------------------------------------------------------------------------
# Characterisation deck
# ----------------------------------------------------------------------------

def deck_text(kit, mirror, library=LIBRARY):
    device = (f"{kit.DEVICES['nfet']} L={micrometres(mirror.length_nm)} "
              f"W={micrometres(mirror.finger_width_nm)} nf=1")
    lines = [f"* current mirror finger at {PROCESS}"]
    lines += banner(DECK, "one mirror finger, diode and output sweeps")
    lines += [
        f".lib {library} {PROCESS}",
        f".temp {TEMPERATURE}",
        "",
        "* diode-connected finger, drain current through vdiode",
        "vgate  gate  0 0",
        "vdiode gate  diode_drain 0",
        f"xdiode diode_drain gate 0 0 {device}",
        "",
        "* output finger, drain current out of vdrain",
        "vbias  bias  0 0",
        "vdrain drain 0 0",
        f"xoutput drain bias 0 0 {device}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate {GATE_START:g} {GATE_STOP:g} {GATE_STEP:g}",
        f"wrdata {DIODE_TABLE} i(vdiode)",
        f"meas dc gate_bias find v(gate) when i(vdiode)={mirror.finger_current:g}",
        "alter vbias dc = $&gate_bias",
        f"dc vdrain 0 {DRAIN_STOP:g} {DRAIN_STEP:g}",
        "let drain_current = -i(vdrain)",
        f"wrdata {OUTPUT_TABLE} drain_current",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def characterise(kit_name="sky130", case=CASE, folder=FOLDER):
    kit = kits.load(kit_name)
    mirror = drawn_mirror(kit_name)
    text = deck_text(kit, mirror)
    folder, case = Path(folder), Path(case)
    folder = write_deck(folder, DECK, text)
    returncode, log = run_ngspice(folder, DECK, LOG, TIME_LIMIT, MirrorError)
    errors = log_errors(log)
    if returncode != 0 or errors:
        raise MirrorError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or returncode}")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise MirrorError(f"ngspice stopped before the end of the deck in {folder}")

    case.mkdir(parents=True, exist_ok=True)
    for name in (DECK, DIODE_TABLE, OUTPUT_TABLE):
        shutil.copyfile(folder / name, case / name)
    (case / "command").write_text(COMMAND + "\n")
    return case


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def table(case, name):
    try:
        traces = read_traces(Path(case) / name, TRACES[name])
        return numpy.column_stack(list(traces.values()))
    except MeasureError as error:
        raise MirrorError(str(error)) from None


def gate_voltage(diode, current):
    # gate voltage of the diode-connected finger at the bias current
    gate, drain = diode[:, 0], diode[:, 1]
    if numpy.any(numpy.diff(gate) <= 0) or numpy.any(numpy.diff(drain) <= 0):
        raise MirrorError("the diode sweep does not rise steadily")
    if not drain[0] < current < drain[-1]:
        raise MirrorError(f"the diode sweep never carries {current:g} A "
                          f"({drain[0]:.3g} A to {drain[-1]:.3g} A)")
    return optimize.brentq(lambda voltage: numpy.interp(voltage, gate, drain) - current,
                           gate[0], gate[-1], xtol=1e-7)


def output_point(output, voltage):
    # drain current and output conductance near one drain voltage
    drain, current = output[:, 0], output[:, 1]
    if not drain[0] + FIT_HALF_WIDTH <= voltage <= drain[-1] - FIT_HALF_WIDTH:
        raise MirrorError(f"the output sweep from {drain[0]:g} V to {drain[-1]:g} V "
                          f"does not span {voltage:g} V +- {FIT_HALF_WIDTH:g} V")
    window = numpy.abs(drain - voltage) <= FIT_HALF_WIDTH + 1e-9
    fit = stats.linregress(drain[window], current[window])
    return fit.intercept + fit.slope * voltage, fit.slope


def hand(supply, case=CASE, mirror=None):
    mirror = mirror or drawn_mirror()
    diode, output = table(case, DIODE_TABLE), table(case, OUTPUT_TABLE)
    gate = gate_voltage(diode, mirror.finger_current)
    at_gate = numpy.interp(gate, output[:, 0], output[:, 1])
    if abs(at_gate / mirror.finger_current - 1) > BIAS_TOLERANCE:
        raise MirrorError(f"the output sweep carries {at_gate:.4g} A at V_DS = V_GS, "
                          f"not the bias {mirror.finger_current:g} A")
    voltage = supply / 2
    current, conductance = output_point(output, voltage)
    # Early form, I_D = I_0 (1 + lambda V_DS)
    early = current - conductance * voltage
    if conductance <= 0 or early <= 0:
        raise MirrorError(f"no saturation at {voltage:g} V: {conductance:.3g} S at {current:.3g} A")
    return Hand(supply, voltage, gate, conductance, current, conductance / early)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.sizing.mirror",
                                     description="hand calculation of the current-mirror ratio error")
    parser.add_argument("command", choices=("characterise", "hand"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterise":
            print(characterise().relative_to(ROOT))
            return 0
        mirror = drawn_mirror()
        print(f"ratio = {mirror.ratio:g}")
        print(f"finger_current_ua = {1e6 * mirror.finger_current:g}")
        for supply in SUPPLIES:
            result = hand(supply, mirror=mirror)
            print(f"vdd = {supply:.2f}: gate_voltage_mv = {1000 * result.gate_voltage:.2f}, "
                  f"output_voltage_mv = {1000 * result.output_voltage:.0f}, "
                  f"lambda_per_v = {result.lambda_per_volt:.5f}, "
                  f"ratio_error_pct = {result.ratio_error_pct:.4f}")
    except (kits.UnknownKit, sizes.SizesError, MirrorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
