# ----------------------------------------------------------------------------
# pelgrom.py : gate offset sigma of the matched pair
# ----------------------------------------------------------------------------

import argparse
import ast
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from yertime import kits
from yertime.kits import sizes

CELL = "matched_pair"

# kit files, relative to the folder of the model library
GLOBAL_FILE = Path("continuous/models_global.spice")
FET_FILE    = Path("continuous/models_fet.spice")

# names in the kit's mismatch form
SECTION     = "tt_mm"
SWITCH      = "mc_mm_switch"
FACTOR      = "mismatch_factor"
THRESHOLD   = "swx_vth"
SHIFT       = "delvto"
COEFFICIENT = "sw_mm_vth0_{model}"

# share of the estimate that the row allows, and the step its limit is rounded down to
LIMIT_FACTOR  = 1.25
LIMIT_STEP_MV = 0.1

ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Estimate:
    model:              str
    coefficient:        float   # V um, one device of unit area
    mismatch_factor:    float
    shift_factor:       float   # delvto per unit of swx_vth at the drawn finger
    finger_width_um:    float
    length_um:          float
    fingers:            int
    finger_sigma_mv:    float
    device_sigma_mv:    float
    current_sigma_mv:   float   # current-factor term, none in this kit
    offset_sigma_mv:    float

    @property
    def limit_mv(self):
        return row_limit(self.offset_sigma_mv)


def row_limit(sigma_mv):
    # Round before the floor, because 1.25 times 7.28 over 0.1 comes out as 90.999... in binary.
    steps = math.floor(round(LIMIT_FACTOR * sigma_mv / LIMIT_STEP_MV, 9))
    return round(steps * LIMIT_STEP_MV, 6)


# ----------------------------------------------------------------------------
# Kit text
# ----------------------------------------------------------------------------

def logical_lines(text):
    # continuation lines joined, comments dropped
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(lines):
    found = {}
    for line in lines:
        for name, value in ASSIGNMENT.findall(line):
            found[name.lower()] = value.strip("{}'").strip()
    return found


def parameters(text):
    return assignments(line for line in logical_lines(text) if line.lower().startswith(".param"))


def library_section(text, name, path):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\s+{re.escape(name)}\s*$", text)
    if match is None:
        raise MismatchError(f"{path}: no section {name}")
    return match[1]


def subcircuit(text, model, path):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends\s+{re.escape(model)}\s*$", text)
    if match is None:
        raise MismatchError(f"{path}: no subcircuit {model}")
    return match[0]


def number(value, name, path):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MismatchError(f"{path}: {name} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise MismatchError(f"{path}: {name} = {value!r} is not finite")
    return result


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def parse(expression, name, path):
    try:
        return ast.parse(expression.lower(), mode="eval").body
    except SyntaxError:
        raise MismatchError(f"{path}: {name} = {{{expression}}} is not an expression") from None


def calls(node):
    return {child.func.id for child in ast.walk(node)
            if isinstance(child, ast.Call) and isinstance(child.func, ast.Name)}


def evaluate(node, names, path, gaussian=1.0):
    # agauss(mean, deviation, sigmas) stands for mean + gaussian * deviation / sigmas
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MismatchError(f"{path}: {node.id} has no value")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [value(argument) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
            if node.func.id == "agauss" and len(arguments) == 3:
                mean, deviation, sigmas = arguments
                return mean + gaussian * deviation / sigmas
        raise MismatchError(f"{path}: cannot evaluate '{ast.unparse(node)}'")
    try:
        return value(node)
    except (ZeroDivisionError, ValueError) as error:
        raise MismatchError(f"{path}: '{ast.unparse(node)}': {error}") from None


def terms(node):
    # top-level sum split into its terms
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        right = terms(node.right)
        if isinstance(node.op, ast.Sub):
            right = [ast.UnaryOp(op=ast.USub(), operand=term) for term in right]
        return terms(node.left) + right
    return [node]


def mentions(node, name):
    return any(isinstance(child, ast.Name) and child.id == name for child in ast.walk(node))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def kit_files(library):
    folder = Path(library).parent
    paths = {"library": Path(library), "global": folder / GLOBAL_FILE, "fet": folder / FET_FILE}
    texts = {}
    for key, path in paths.items():
        try:
            texts[key] = path.read_text(errors="replace")
        except OSError as error:
            raise MismatchError(f"{path}: cannot read: {error.strerror}") from None
    return paths, texts


def estimate(model, finger_width_nm, length_nm, fingers, library):
    if fingers < 1 or finger_width_nm <= 0 or length_nm <= 0:
        raise MismatchError(f"no device: {fingers} fingers of {finger_width_nm} by {length_nm} nm")
    paths, texts = kit_files(library)
    width, length = finger_width_nm / 1000, length_nm / 1000

    section = assignments(line for line in logical_lines(
        library_section(texts["library"], SECTION, paths["library"])) if line.lower().startswith(".param"))
    for name in (SWITCH, FACTOR):
        if name not in section:
            raise MismatchError(f"{paths['library']}: section {SECTION} sets no {name}")
    switch = number(section[SWITCH], SWITCH, paths["library"])
    if switch != 1:
        raise MismatchError(f"{paths['library']}: section {SECTION} sets {SWITCH} = {switch:g}, not 1")
    factor = number(section[FACTOR], FACTOR, paths["library"])

    coefficient_name = COEFFICIENT.format(model=model).lower()
    found = parameters(texts["global"])
    if coefficient_name not in found:
        raise MismatchError(f"{paths['global']}: no parameter {coefficient_name}")
    coefficient = number(found[coefficient_name], coefficient_name, paths["global"])
    if coefficient <= 0:
        raise MismatchError(f"{paths['global']}: {coefficient_name} = {coefficient:g} is not positive")

    body = subcircuit(texts["fet"], model, paths["fet"])
    lines = logical_lines(body)
    header = assignments(lines[:1])
    values = assignments(lines)
    for name in (THRESHOLD, SHIFT):
        if name not in values:
            raise MismatchError(f"{paths['fet']}: {model} sets no {name}")
    others = [name for name, expression in values.items()
              if name != THRESHOLD and SWITCH in expression.lower()]
    if others:
        raise MismatchError(f"{paths['fet']}: {model} also varies {', '.join(others)} with {SWITCH}, "
                            "which this estimate leaves out")

    # the one random term of the threshold, per unit gaussian
    random = [term for term in terms(parse(values[THRESHOLD], THRESHOLD, paths["fet"]))
              if "agauss" in calls(term)]
    if len(random) != 1 or not mentions(random[0], SWITCH):
        raise MismatchError(f"{paths['fet']}: {THRESHOLD} of {model} holds {len(random)} random terms "
                            f"under {SWITCH}, expected one")
    names = {coefficient_name: coefficient, FACTOR: factor, SWITCH: switch, "l": length, "w": width,
             "mult": number(header.get("mult", "1"), "mult", paths["fet"])}
    spread = evaluate(random[0], names, paths["fet"], 1.0) - evaluate(random[0], names, paths["fet"], 0.0)

    # delvto must be proportional to swx_vth
    shift = parse(values[SHIFT], SHIFT, paths["fet"])
    at = [evaluate(shift, dict(names, **{THRESHOLD: point}), paths["fet"]) for point in (0.0, 1.0, 2.0)]
    if abs(at[0]) > 1e-12 or abs(at[2] - 2 * at[1]) > 1e-9 * abs(at[1]):
        raise MismatchError(f"{paths['fet']}: {SHIFT} of {model} is not proportional to {THRESHOLD}")
    shift_factor = at[1]

    finger_sigma = abs(spread * shift_factor)
    device_sigma = finger_sigma / math.sqrt(fingers)
    current_sigma = 0.0
    offset_sigma = math.sqrt(2 * device_sigma ** 2 + current_sigma ** 2)
    return Estimate(
        model            = model,
        coefficient      = coefficient,
        mismatch_factor  = factor,
        shift_factor     = shift_factor,
        finger_width_um  = width,
        length_um        = length,
        fingers          = fingers,
        finger_sigma_mv  = 1000 * finger_sigma,
        device_sigma_mv  = 1000 * device_sigma,
        current_sigma_mv = 1000 * current_sigma,
        offset_sigma_mv  = 1000 * offset_sigma,
    )


def drawn_pair(kit_name="sky130", library=None, sizes_path=None):
    kit = kits.load(kit_name)
    table = sizes.load(kit_name, sizes_path)
    if CELL not in table:
        raise MismatchError(f"the sizes of {kit_name} hold no [{CELL}]")
    pair = table[CELL]
    missing = [key for key in ("finger_width", "length", "fingers") if key not in pair]
    if missing:
        raise MismatchError(f"[{CELL}] lacks {', '.join(missing)}")
    return estimate(kit.DEVICES["nfet"], pair["finger_width"], pair["length"], pair["fingers"],
                    library or kit.model_library())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.sizing.pelgrom",
                                     description="gate offset sigma of the matched pair from the kit")
    parser.add_argument("--kit", default="sky130")
    arguments = parser.parse_args(argv)
    try:
        result = drawn_pair(arguments.kit)
    except (kits.UnknownKit, sizes.SizesError, MismatchError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model = {result.model}")
    for name, value in (
            ("coefficient_mv_um",  1000 * result.coefficient),
            ("mismatch_factor",    result.mismatch_factor),
            ("shift_factor",       result.shift_factor),
            ("finger_width_um",    result.finger_width_um),
            ("length_um",          result.length_um),
            ("fingers",            result.fingers),
            ("finger_sigma_mv",    result.finger_sigma_mv),
            ("device_sigma_mv",    result.device_sigma_mv),
            ("current_sigma_mv",   result.current_sigma_mv),
            ("offset_sigma_mv",    result.offset_sigma_mv),
            ("limit_mv",           result.limit_mv)):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
