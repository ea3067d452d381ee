# ----------------------------------------------------------------------------
# bitline.py : bitline capacitance per core cell, by hand and simulated
# ----------------------------------------------------------------------------

import argparse
import ast
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from yertime import kits
from yertime.cells import bitcell, bitcell_tile
from yertime.kits import sizes as size_table
from yertime.sizing.deck import log_errors, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[2]

SECTION     = "tt"
TEMPERATURE = 27.0     # C, the tt corner of the limits file
FREQUENCY   = 1e6      # Hz of the small-signal source on the bitline
TOLERANCE   = 0.25     # hand calculation against the simulated figure
TIME_LIMIT  = 300      # seconds for one ngspice run
DECK        = "bitline.sp"
LOG         = "bitline.log"
DONE        = "bitline runs done"
STYLE       = "ngspice"
VARIANT     = "()"     # Magic extract style ngspice(), as signoff extracts
HELD_LOW    = 0.2      # highest level of a storage node held low, share of the supply
BIN_EDGE    = 1e-9     # relative width of a model bin edge

COMMAND = ("python3 -m yertime.sizing.bitline --kit {kit} --cell {cell} --bitline {bitline} --rows {rows}"
           " --pitches {pitches}")
EXTRACT = "signoff extract signoff/sram_{kit}.toml {cell}"

# rule lines of the extract section of the kit's Magic tech file, aF and um
WIRE_RULES = {
    "area":            ("defaultareacap", "allm1", "metal1"),
    "fringe":          ("defaultperimeter", "allm1", "metal1"),
    "sidewall":        ("defaultsidewall", "allm1", "metal1"),
    "crossing_area":   ("defaultoverlap", "allm2", "metal2", "allm1", "metal1"),
    "crossing_fringe": ("defaultsideoverlap", "allm2", "metal2", "allm1", "metal1"),
    "under_fringe":    ("defaultsideoverlap", "allm1", "metal1", "allm2", "metal2"),
}

# junction and overlap parameters of the device model, drain name first
JUNCTION_NAMES = {
    "cj":     ("cjd", "cjs", "cj"),
    "cjsw":   ("cjswd", "cjsws", "cjsw"),
    "cjswg":  ("cjswgd", "cjswgs", "cjswg"),
    "mj":     ("mjd", "mjs", "mj"),
    "mjsw":   ("mjswd", "mjsws", "mjsw"),
    "mjswg":  ("mjswgd", "mjswgs", "mjswg"),
    "pb":     ("pbd", "pbs", "pb"),
    "pbsw":   ("pbswd", "pbsws", "pbsw"),
    "pbswg":  ("pbswgd", "pbswgs", "pbswg"),
    "tcj":    ("tcj",),
    "tcjsw":  ("tcjsw",),
    "tcjswg": ("tcjswg",),
    "tpb":    ("tpb",),
    "tpbsw":  ("tpbsw",),
    "tpbswg": ("tpbswg",),
    "tnom":   ("tnom",),
    "permod": ("permod",),
    "cgdo":   ("cgdo",),
    "cgdl":   ("cgdl",),
    "cf":     ("cf",),
    "dwc":    ("dwc",),
}
OPTIONAL = {"dwj": "dwc", "xw": 0.0}


class BitlineError(ValueError):
    pass


# ----------------------------------------------------------------------------
# SPICE numbers and expressions
# ----------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(?![\w.])", re.I)
VALUE  = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
NAME   = re.compile(r"[A-Za-z_][\w.]*")


def number(text):
    # one SPICE number with its scale letter
    found = VALUE.match(text.strip().lower())
    if not found:
        raise BitlineError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def _nominal(*arguments):
    # nominal value of a statistical function, its first argument
    if not arguments:
        raise BitlineError("a statistical function without arguments")
    return arguments[0]


FUNCTIONS = {"gauss": _nominal, "agauss": _nominal, "unif": _nominal, "aunif": _nominal,
             "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "min": min, "max": max, "pow": pow, "pwr": pow}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}


class Scope:
    """Parameters held as their text and evaluated when first asked for."""

    def __init__(self, texts, parent=None, where=""):
        self.texts = {name.lower(): text for name, text in texts.items()}
        self.parent = parent
        self.where = where
        self.values = {}

    def value(self, name, stack=()):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            if self.parent is None:
                raise BitlineError(f"{self.where}: parameter {name} is not defined")
            return self.parent.value(name, stack)
        if name in stack:
            raise BitlineError(f"{self.where}: parameter {name} refers to itself")
        self.values[name] = self.evaluate(self.texts[name], stack + (name,))
        return self.values[name]

    def evaluate(self, text, stack=()):
        expression = text.strip().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**")
        expression = NUMBER.sub(lambda found: f"({number(found.group(0))!r})", expression.lower())
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise BitlineError(f"{self.where}: cannot read the expression '{text.strip()}'") from None
        try:
            result = self._node(tree.body, stack, text)
        except (ArithmeticError, TypeError, ValueError) as error:
            if isinstance(error, BitlineError):
                raise
            raise BitlineError(f"{self.where}: '{text.strip()}' gives no value ({error})") from None
        if not isinstance(result, (int, float)) or not math.isfinite(result):
            raise BitlineError(f"{self.where}: '{text.strip()}' gives no finite value")
        return float(result)

    def _node(self, node, stack, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id, stack)
        if isinstance(node, ast.Attribute):
            return self.value(ast.unparse(node), stack)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, stack, text), self._node(node.right, stack, text))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, stack, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id](*(self._node(argument, stack, text) for argument in node.args))
        raise BitlineError(f"{self.where}: '{text.strip()}' holds a term the reader does not take")


def assignments(text, where):
    # name = value pairs of one statement, split at the top level
    depth, starts = 0, []
    index = 0
    while index < len(text):
        character = text[index]
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif depth == 0:
            found = NAME.match(text, index)
            if found and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] in "_.")):
                after = re.match(r"\s*=(?!=)", text[found.end():])
                if after:
                    starts.append((index, found.group(0), found.end() + after.end()))
                    index = found.end() + after.end()
                    continue
                index = found.end()
                continue
        index += 1
    if depth != 0:
        raise BitlineError(f"{where}: unbalanced brackets in '{text.strip()}'")
    pairs = {}
    for position, (_, name, value_start) in enumerate(starts):
        end = starts[position + 1][0] if position + 1 < len(starts) else len(text)
        value = text[value_start:end].strip()
        if not value:
            raise BitlineError(f"{where}: {name} has no value")
        pairs[name.lower()] = value
    if not starts and text.strip():
        raise BitlineError(f"{where}: no assignment in '{text.strip()}'")
    if starts and text[:starts[0][0]].strip():
        raise BitlineError(f"{where}: '{text[:starts[0][0]].strip()}' is no assignment")
    return pairs


def statements(path):
    # logical lines of a SPICE file, continuations joined, comments dropped
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BitlineError(f"{path}: {error.strerror}") from None
    joined = []
    for line_number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BitlineError(f"{path}:{line_number}: a continuation line opens the file")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((line_number, stripped))
    return joined


# ----------------------------------------------------------------------------
# Device model of the kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceModel:
    source: str
    tnom:   float    # C
    permod: int
    cj:     float    # F/m2
    cjsw:   float    # F/m
    cjswg:  float    # F/m
    mj:     float
    mjsw:   float
    mjswg:  float
    pb:     float    # V
    pbsw:   float
    pbswg:  float
    tcj:    float    # 1/K
    tcjsw:  float
    tcjswg: float
    tpb:    float    # V/K
    tpbsw:  float
    tpbswg: float
    cgdo:   float    # F/m
    cgdl:   float    # F/m
    cf:     float    # F/m
    dwc:    float    # m
    dwj:    float    # m
    xw:     float    # m


def library_files(library, section):
    # files of one library section, in include order, and its own parameters
    library = Path(library)
    if not library.is_file():
        raise BitlineError(f"{library}: no model library")
    inside, parameters, included = False, {}, []
    for line_number, line in statements(library):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".param":
            parameters.update(assignments(line[len(words[0]):], f"{library}:{line_number}"))
        elif inside and keyword in (".include", ".inc"):
            included.append(library.parent / line.split(None, 1)[1].strip().strip("'\""))
    else:
        if not inside:
            raise BitlineError(f"{library}: no section {section}")
        raise BitlineError(f"{library}: section {section} has no .endl")
    files = []
    for path in included:
        files.extend(include_tree(path))
    return parameters, files


def include_tree(path, depth=0):
    if depth > 20:
        raise BitlineError(f"{path}: includes nest too deep")
    found = [Path(os.path.normpath(path))]
    for _, line in statements(path):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            found.extend(include_tree(Path(path).parent / line.split(None, 1)[1].strip().strip("'\""), depth + 1))
    return found


def read_device_model(library, model, length_um, width_um, section=SECTION):
    """Junction and overlap parameters of one device size, as the library's section gives them."""
    section_parameters, files = library_files(library, section)
    global_texts = dict(section_parameters)
    subcircuit, home = None, None
    for path in files:
        depth, body = 0, None
        for line_number, line in statements(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                depth += 1
                if len(words) > 1 and words[1].lower() == model.lower():
                    if subcircuit is not None:
                        raise BitlineError(f"{model} is defined in {home} and again in {path}")
                    body, home = [], path
            elif keyword == ".ends":
                depth -= 1
                if body is not None:
                    subcircuit, body = body, None
            elif body is not None:
                body.append((line_number, line))
            elif depth == 0 and keyword == ".param":
                global_texts.update(assignments(line[len(words[0]):], f"{path}:{line_number}"))
        if body is not None:
            raise BitlineError(f"{path}: {model} has no .ends")
    if subcircuit is None:
        raise BitlineError(f"{library}: section {section} defines no {model}")
    kit_scope = Scope(global_texts, where=f"{library} section {section}")

    local, base, cards = {}, None, []
    for line_number, line in subcircuit:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            local.update(assignments(line[len(words[0]):], f"{home}:{line_number}"))
        elif keyword == ".model":
            if len(words) < 3:
                raise BitlineError(f"{home}:{line_number}: a model card without name and type")
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            body = body.strip()
            if body.startswith("(") and body.endswith(")"):
                body = body[1:-1]
            cards.append((words[1], line_number, assignments(body, f"{home}:{line_number}")))
        elif keyword[0] == "m":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5:
                raise BitlineError(f"{home}:{line_number}: device line without a model")
            base = nodes[4].lower()
    if base is None:
        raise BitlineError(f"{home}: {model} holds no device")
    local.update({"l": repr(length_um), "w": repr(width_um)})
    scope = Scope(local, kit_scope, where=f"{home} {model}")

    length, width = length_um * 1e-6, width_um * 1e-6
    bins = [(name, Scope(card, scope, where=f"{home}:{line_number} {name}")) for name, line_number, card in cards
            if name.lower() == base or name.lower().startswith(base + ".")]
    chosen = []
    for name, card_scope in bins:
        if len(bins) == 1 and not any(key in card_scope.texts for key in ("lmin", "lmax", "wmin", "wmax")):
            chosen.append((name, card_scope))
            continue
        lmin, lmax, wmin, wmax = (card_scope.value(key) for key in ("lmin", "lmax", "wmin", "wmax"))
        # Compare within a part in a billion, because 0.15 um times 1e-6
        # falls just short of the bin edge 1.5e-7 in binary floating point.
        if (lmin * (1 - BIN_EDGE) <= length < lmax * (1 - BIN_EDGE)
                and wmin * (1 - BIN_EDGE) <= width < wmax * (1 - BIN_EDGE)):
            chosen.append((name, card_scope))
    if len(chosen) != 1:
        raise BitlineError(f"{home}: {len(chosen)} bins of {base} hold l = {length_um} um, w = {width_um} um")
    name, card_scope = chosen[0]

    values = {}
    for field, names in JUNCTION_NAMES.items():
        given = next((key for key in names if key in card_scope.texts), None)
        if given is None:
            raise BitlineError(f"{home}: bin {name} gives no {' or '.join(names)}")
        values[field] = card_scope.value(given)
    for field, fallback in OPTIONAL.items():
        if field in card_scope.texts:
            values[field] = card_scope.value(field)
        else:
            values[field] = values[fallback] if isinstance(fallback, str) else fallback
    values["permod"] = int(values["permod"])
    if values["permod"] not in (0, 1):
        raise BitlineError(f"{home}: bin {name} has permod {values['permod']}")
    source = f"{Path(home).name}, subcircuit {model}, bin {name}, section {section} of {Path(library).name}"
    return DeviceModel(source=source, **values)


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    device:    str
    model:     str
    gate:      str
    inner:     str      # storage node on the far side of the device
    area:      float    # um2
    perimeter: float    # um
    width:     float    # um
    length:    float    # um


@dataclass(frozen=True)
class Extracted:
    path:       Path
    cell:       str
    ports:      tuple
    bitline:    str
    capacitors: dict    # other net to F, summed
    junctions:  tuple

    @property
    def wire(self):
        return sum(self.capacitors.values())


def read_extracted(path, bitline):
    """Capacitors and device junctions on one net of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise BitlineError(f"{path}: no extracted netlist (make it with signoff extract)")
    cell, ports, capacitors, junctions = None, (), {}, []
    for line_number, line in statements(path):
        where = f"{path}:{line_number}"
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if cell is not None:
                raise BitlineError(f"{where}: a second subcircuit; the reader takes a flat netlist")
            if len(words) < 3:
                raise BitlineError(f"{where}: subcircuit without ports")
            cell, ports = words[1], tuple(words[2:])
        elif first in (".ends", ".end"):
            continue
        elif first.startswith("."):
            raise BitlineError(f"{where}: '{words[0]}' is not taken in an extracted netlist")
        elif first[0] == "c":
            if len(words) < 4:
                raise BitlineError(f"{where}: capacitor without two nets and a value")
            try:
                value = number(words[3])
            except BitlineError:
                value = -1.0
            if value < 0:
                raise BitlineError(f"{where}: capacitor value '{words[3]}' is not read")
            if bitline in words[1:3] and words[1] != words[2]:
                other = words[2] if words[1] == bitline else words[1]
                capacitors[other] = capacitors.get(other, 0.0) + value
        elif first[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    try:
                        parameters[key.lower()] = number(text)
                    except BitlineError:
                        raise BitlineError(f"{where}: {key} = '{text}' is not a number") from None
            if bitline not in nodes[:-1]:
                continue
            if len(nodes) != 5:
                raise BitlineError(f"{where}: {words[0]} on {bitline} is not a four-terminal device")
            drain, gate, source, _, model = nodes
            if bitline == gate or (bitline == drain and bitline == source):
                raise BitlineError(f"{where}: {words[0]} has {bitline} on its gate or on both sides")
            side = "d" if drain == bitline else "s"
            needed = (f"a{side}", f"p{side}", "w", "l")
            missing = [key for key in needed if key not in parameters]
            if missing:
                raise BitlineError(f"{where}: {words[0]} gives no {' '.join(missing)}")
            if any(parameters[key] <= 0 for key in needed) or parameters.get("nf", 1) != 1:
                raise BitlineError(f"{where}: {words[0]} has a size the reader does not take")
            inner = source if side == "d" else drain
            junctions.append(Junction(words[0], model, gate, inner, parameters[f"a{side}"], parameters[f"p{side}"],
                                      parameters["w"], parameters["l"]))
        elif first[0] == "r" and bitline in words[1:3]:
            raise BitlineError(f"{where}: a resistor on {bitline}; the reading takes a lumped net")
    if cell is None:
        raise BitlineError(f"{path}: no subcircuit")
    if bitline not in ports:
        raise BitlineError(f"{path}: {bitline} is no port of {cell}")
    if not capacitors or not junctions:
        raise BitlineError(f"{path}: {bitline} has {len(capacitors)} capacitors and {len(junctions)} devices")
    return Extracted(path, cell, ports, bitline, capacitors, tuple(junctions))


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def junction_terms(junction, model, bias, temperature=TEMPERATURE):
    """Area, field-edge and gate-edge parts of one reverse-biased drain junction, F."""
    if bias < 0:
        raise BitlineError(f"bias {bias} V forward-biases the junction, which the calculation does not cover")
    delta = temperature - model.tnom
    width = junction.width * 1e-6 + model.xw - 2 * model.dwj
    perimeter = junction.perimeter * 1e-6
    edge = perimeter - width if model.permod == 1 else perimeter
    if width <= 0 or edge < 0:
        raise BitlineError(f"{junction.device}: perimeter {junction.perimeter} um is shorter than its gate edge")

    def graded(zero_bias, potential, exponent, slope, potential_slope):
        phi = potential - potential_slope * delta
        if phi <= 0:
            raise BitlineError(f"{model.source}: junction potential {phi} V at {temperature} C")
        return zero_bias * (1 + slope * delta) * (1 + bias / phi) ** -exponent

    return {
        "junction area":      junction.area * 1e-12 * graded(model.cj, model.pb, model.mj, model.tcj, model.tpb),
        "junction field edge": edge * graded(model.cjsw, model.pbsw, model.mjsw, model.tcjsw, model.tpbsw),
        "junction gate edge":  width * graded(model.cjswg, model.pbswg, model.mjswg, model.tcjswg, model.tpbswg),
    }


def overlap(junction, model):
    # Take the overlap as fixed, which holds only while cgdl is zero; a model
    # with a bias-dependent overlap is refused rather than misread.
    if model.cgdl != 0:
        raise BitlineError(f"{model.source}: cgdl = {model.cgdl}, a bias-dependent overlap")
    return (model.cgdo + model.cf) * (junction.width * 1e-6 + model.xw - 2 * model.dwc)


def device_terms(junctions, model, bias, rows, temperature=TEMPERATURE):
    # device terms of the bitline, per row
    if rows <= 0:
        raise BitlineError(f"{rows} rows")
    total = {}
    for junction in junctions:
        terms = junction_terms(junction, model, bias, temperature)
        terms["gate-drain overlap"] = overlap(junction, model)
        for name, value in terms.items():
            total[name] = total.get(name, 0.0) + value / rows
    return total


@dataclass(frozen=True)
class WireRules:
    source:          str
    area:            float    # aF/um2 to substrate
    fringe:          float    # aF/um of edge to substrate
    sidewall:        float    # aF, over (spacing + offset) in um, per um
    sidewall_offset: float    # um
    halo:            float    # um
    crossing_area:   float    # aF/um2, second metal over the bitline
    crossing_fringe: float    # aF/um, edge of second metal over the bitline
    under_fringe:    float    # aF/um, bitline edge under second metal


def read_wire_rules(tech, style=STYLE, variant=VARIANT):
    """First and second metal capacitance rules of one Magic extract style."""
    tech = Path(tech)
    try:
        lines = tech.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BitlineError(f"{tech}: {error.strerror}") from None
    inside, active, styled, units, halo, rules = False, True, False, None, None, {}
    for line_number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        keyword = words[0]
        if keyword == "style":
            styled = len(words) > 1 and words[1] == style
            active = True
        elif not styled:
            continue
        elif keyword == "variants":
            active = any(name in ("*", variant) for name in "".join(words[1:]).split(","))
        elif not active:
            continue
        elif keyword == "units":
            units = words[1] if len(words) > 1 else None
        elif keyword == "sidehalo":
            halo = number(words[1])
        elif keyword.startswith("default"):
            split = next((index for index, word in enumerate(words) if VALUE.match(word)), len(words))
            key = tuple(words[:split])
            if key in rules:
                raise BitlineError(f"{tech}:{line_number}: rule {' '.join(key)} given twice for style {style}{variant}")
            rules[key] = [float(word) for word in words[split:]]
    if not styled:
        raise BitlineError(f"{tech}: no extract style {style}")
    if units != "microns":
        raise BitlineError(f"{tech}: extract style {style}{variant} is not in microns")
    if halo is None:
        raise BitlineError(f"{tech}: extract style {style}{variant} gives no sidehalo")
    found = {}
    for field, key in WIRE_RULES.items():
        values = rules.get(key)
        wanted = 2 if field == "sidewall" else 1
        if values is None or len(values) < wanted or any(value < 0 for value in values):
            raise BitlineError(f"{tech}: extract style {style}{variant} gives no rule {' '.join(key)}")
        found[field] = values[:wanted]
    return WireRules(
        source=f"{tech.name}, extract style {style}{variant}", area=found["area"][0],
        fringe=found["fringe"][0], sidewall=found["sidewall"][0], sidewall_offset=found["sidewall"][1],
        halo=halo, crossing_area=found["crossing_area"][0], crossing_fringe=found["crossing_fringe"][0],
        under_fringe=found["under_fringe"][0])


@dataclass(frozen=True)
class Crossing:
    across: float    # um of bitline width under the line
    along:  float    # um of bitline length under the line
    edges:  int      # edges of the line over the bitline
    under:  int      # bitline edges under the line


@dataclass(frozen=True)
class WireGeometry:
    width:      float    # um
    length:     float    # um, one pitch
    neighbours: tuple    # (spacing, facing length) in um, first metal
    crossings:  tuple


def facing(target, others, window, halo):
    # nearest first-metal edge on each side, per stretch of the window
    low, high = window
    stretches = {}
    for side in ("left", "right"):
        near = []
        for box in others:
            spacing = target.left - box.right if side == "left" else box.left - target.right
            if spacing <= 0 or spacing > halo or box.top <= low or box.bottom >= high:
                continue
            near.append((spacing, max(box.bottom, low), min(box.top, high)))
        cuts = sorted({low, high} | {edge for _, bottom, top in near for edge in (bottom, top)})
        for bottom, top in zip(cuts, cuts[1:]):
            spacings = [spacing for spacing, start, end in near if start <= bottom and end >= top]
            if spacings:
                nearest = min(spacings)
                stretches[nearest] = stretches.get(nearest, 0) + top - bottom
    return tuple(sorted((spacing / 1000, length / 1000) for spacing, length in stretches.items()))


def crossings(target, lines, window):
    # second-metal lines across the bitline, overlapping copies merged
    low, high = window
    spans = []
    for box in lines:
        if box.right <= target.left or box.left >= target.right or box.top <= low or box.bottom >= high:
            continue
        if box.left > target.left or box.right < target.right:
            raise BitlineError(f"second metal {box} lies partly over the bitline")
        spans.append((box.bottom, box.top))
    merged = []
    for bottom, top in sorted(spans):
        if merged and bottom <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], top)
        else:
            merged.append([bottom, top])
    return tuple(Crossing(target.width / 1000, (min(top, high) - max(bottom, low)) / 1000,
                          sum(low <= edge < high for edge in (bottom, top)), 2) for bottom, top in merged)


def wire_geometry(cell, port, window, width, halo):
    """The bitline stretch of one pitch and the metal beside and over it, from a drawn cell."""
    low, high = window
    labels = [entry.box for entry in cell.ports if entry.name == port
              and entry.box.bottom < high and entry.box.top > low]
    if len(labels) != 1:
        raise BitlineError(f"{cell.name}: {len(labels)} labels of {port} between {low} and {high} nm")
    label = labels[0]
    first = cell.shapes("first_metal")
    lines = [box for box in first if box.left <= label.left and box.right >= label.right
             and box.bottom <= low and box.top >= high]
    if len(lines) != 1:
        raise BitlineError(f"{cell.name}: {len(lines)} first-metal lines of {port} span {low} to {high} nm")
    target = lines[0]
    if target.width != width:
        raise BitlineError(f"{cell.name}: {port} is drawn {target.width} nm wide, the plan gives {width} nm")
    others = [box for box in first if box.right < target.left or box.left > target.right
              or box.top < target.bottom or box.bottom > target.top]
    return WireGeometry(width / 1000, (high - low) / 1000, facing(target, others, window, halo * 1000),
                        crossings(target, cell.shapes("second_metal"), window))


def core_wire(kit, sizes, halo):
    # BL1 over the middle row of the tile, which has a cell on every side
    plan = bitcell.plan(kit, sizes)
    cell = bitcell_tile.layout(kit, sizes)
    return wire_geometry(cell, "BL1", (plan.height, 2 * plan.height), 2 * plan.metal_half, halo)


def wire_terms(geometry, rules):
    """Wire terms of one pitch of bitline, F."""
    atto = 1e-18
    neighbours = sum(rules.sidewall * length / (spacing + rules.sidewall_offset)
                     for spacing, length in geometry.neighbours)
    crossed = sum(rules.crossing_area * line.across * line.along
                  + rules.crossing_fringe * line.across * line.edges
                  + rules.under_fringe * line.along * line.under for line in geometry.crossings)
    return {
        "wire area":           atto * rules.area * geometry.width * geometry.length,
        "wire fringe":         atto * rules.fringe * 2 * geometry.length,
        "neighbour coupling":  atto * neighbours,
        "crossing lines":      atto * crossed,
    }


def hand_terms(extracted, model, geometry, rules, bias, rows, pitches=None, junctions=None,
               temperature=TEMPERATURE):
    # every term of one core cell, F, with the bitline running over pitches rows
    junctions = extracted.junctions if junctions is None else junctions
    pitches = rows if pitches is None else pitches
    if pitches < rows:
        raise BitlineError(f"a bitline of {pitches} pitches cannot cross {rows} rows")
    terms = device_terms(junctions, model, bias, rows, temperature)
    terms.update({name: value * pitches / rows for name, value in wire_terms(geometry, rules).items()})
    return terms


def shared_contact(junctions):
    # the junction of least area, whose contact a neighbouring row shares
    if not junctions:
        raise BitlineError("no junction")
    return min(junctions, key=lambda junction: (junction.area, junction.perimeter))


def reading(extracted, model, bias, rows, temperature=TEMPERATURE):
    # extracted wire and the model's device terms, per row
    return extracted.wire / rows + sum(device_terms(extracted.junctions, model, bias, rows, temperature).values())


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    bias:      float
    hand:      float
    simulated: float

    @property
    def ratio(self):
        return self.hand / self.simulated

    @property
    def within(self):
        return abs(self.ratio - 1) <= TOLERANCE


def compare(bias, hand, simulated):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise BitlineError(f"at {bias} V: hand {hand} F and simulated {simulated} F cannot be compared")
    return Comparison(bias, hand, simulated)


def worst(comparisons):
    if not comparisons:
        raise BitlineError("no comparison")
    return max(comparisons, key=lambda comparison: abs(comparison.ratio - 1))


# ----------------------------------------------------------------------------
# Simulation of the extracted netlist
# ----------------------------------------------------------------------------

def storage_nodes(extracted):
    # one storage node of every cell on the bitline, each once
    return tuple(dict.fromkeys(junction.inner.lower() for junction in extracted.junctions))


def port_level(port, bitline, supply):
    # DC level of each port while the bitline is measured
    name = port.upper()
    if port == bitline:
        return None
    if name == "VSS":
        return 0.0
    if name == "VDD" or re.fullmatch(r"BLB?\d+", name):
        return supply
    if re.fullmatch(r"WL\d+", name):
        return 0.0
    raise BitlineError(f"port {port} has no level for the bitline bench")


def deck_text(extracted, netlist, library, supply, biases, temperature=TEMPERATURE, frequency=FREQUENCY):
    """ngspice deck that measures the bitline capacitance at each bias by a small-signal source."""
    lines = [
        "bitline bench",
        "* " + "-" * 76,
        f"* {DECK} : bitline capacitance of {extracted.cell}, small signal",
        "* " + "-" * 76,
        f".lib {library} {SECTION}",
        f".include {netlist}",
        f".temp {temperature:g}",
        "",
        "* ports at their levels, the bitline swept",
    ]
    nodes = []
    for port in extracted.ports:
        level = port_level(port, extracted.bitline, supply)
        node = "0" if level == 0.0 and port.upper() == "VSS" else port.lower()
        nodes.append(node)
        if port == extracted.bitline:
            lines.append(f"Vbitline {node} 0 dc {biases[0]:g} ac 1")
        elif node != "0":
            lines.append(f"V{node} {node} 0 {level:g}")
    lines.append(f"Xarray {' '.join(nodes)} {extracted.cell}")
    lines += ["", "* the cells of the column start with their bitline node low, off the metastable point"]
    lines.append(".nodeset " + " ".join(f"v(xarray.{node})=0" for node in storage_nodes(extracted)))
    lines += ["", ".control", f"foreach bias {' '.join(f'{bias:g}' for bias in biases)}",
              "  alter vbitline dc = $bias", "  op"]
    for node in storage_nodes(extracted):
        lines.append(f'  echo "storage_level $bias {node} $&v(xarray.{node})"')
    lines += [f"  ac lin 1 {frequency:g} {frequency:g}",
              "  let capacitance = -imag(i(vbitline)) / (2 * pi * frequency)",
              '  echo "bitline_capacitance $bias $&capacitance"', "end", f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def read_log(text, biases, storage, supply):
    """Bitline capacitance at each bias from the bench log, F."""
    found = log_errors(text)
    if found:
        raise BitlineError(f"ngspice failed: {'; '.join(found[:3])}")
    if not any(line.strip() == DONE for line in text.splitlines()):
        raise BitlineError("ngspice stopped before the end of its runs")
    measured, levels = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("bitline_capacitance", "storage_level"):
            continue
        try:
            if words[0] == "bitline_capacitance" and len(words) == 3:
                measured[number(words[1])] = number(words[2])
                continue
            if words[0] == "storage_level" and len(words) == 4:
                levels[(number(words[1]), words[2])] = number(words[3])
                continue
        except BitlineError:
            pass
        raise BitlineError(f"unread bench line '{line.strip()}'")
    result = {}
    for bias in biases:
        key = next((known for known in measured if math.isclose(known, bias, abs_tol=1e-9)), None)
        if key is None:
            raise BitlineError(f"no bitline capacitance at {bias:g} V")
        if not math.isfinite(measured[key]) or measured[key] <= 0:
            raise BitlineError(f"bitline capacitance {measured[key]} F at {bias:g} V")
        for node in storage:
            held = next((value for (level, name), value in levels.items()
                         if name == node and math.isclose(level, bias, abs_tol=1e-9)), None)
            if held is None or abs(held) > HELD_LOW * supply:
                raise BitlineError(f"storage node {node} is not held low at {bias:g} V (at {held} V)")
        result[bias] = measured[key]
    return result


def simulate(folder, text, biases, storage, supply):
    folder = write_deck(folder, DECK, text, fresh=False)
    returncode, log = run_ngspice(folder, DECK, LOG, TIME_LIMIT, BitlineError)
    if returncode != 0:
        raise BitlineError(f"ngspice exit code {returncode} in {folder}")
    return read_log(log, biases, storage, supply)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def femto(value):
    return f"{value * 1e15:.4f}"


def report(arguments, extracted, model, rules, geometry, simulated, biases):
    rows, pitches = arguments.rows, arguments.pitches
    lines = [f"command: {COMMAND.format(**vars(arguments))}",
             f"netlist: {extracted.path}, bitline {extracted.bitline}, {len(extracted.junctions)} devices, "
             f"{rows} rows over {pitches} pitches",
             f"device model: {model.source}", f"wire rules: {rules.source}",
             f"wire geometry: width {geometry.width:g} um, pitch {geometry.length:g} um, "
             f"neighbours {geometry.neighbours}, crossings {len(geometry.crossings)}",
             f"temperature: {TEMPERATURE:g} C, frequency {FREQUENCY:g} Hz", "",
             "| Term, fF per cell | " + " | ".join(f"{bias:g} V" for bias in biases) + " |",
             "|---|" + "---:|" * len(biases)]
    terms = {bias: hand_terms(extracted, model, geometry, rules, bias, rows, pitches) for bias in biases}
    for name in terms[biases[0]]:
        lines.append(f"| {name} | " + " | ".join(femto(terms[bias][name]) for bias in biases) + " |")
    hand = {bias: sum(terms[bias].values()) for bias in biases}
    comparisons = [compare(bias, hand[bias], simulated[bias]) for bias in biases]
    lines.append("| hand total | " + " | ".join(femto(hand[bias]) for bias in biases) + " |")
    shared = shared_contact(extracted.junctions)
    lines.append(f"| hand, every contact shared as at {shared.device} | "
                 + " | ".join(femto(sum(hand_terms(extracted, model, geometry, rules, bias, 1, 1, (shared,)).values()))
                              for bias in biases) + " |")
    lines.append("| extracted wire | " + " | ".join(femto(extracted.wire / rows) for _ in biases) + " |")
    lines.append("| extracted wire and model devices | "
                 + " | ".join(femto(reading(extracted, model, bias, rows)) for bias in biases) + " |")
    lines.append("| simulated | " + " | ".join(femto(simulated[bias]) for bias in biases) + " |")
    lines.append("| hand / simulated | " + " | ".join(f"{item.ratio:.3f}" for item in comparisons) + " |")
    lines.append("")
    for junction in extracted.junctions:
        lines.append(f"junction {junction.device}: gate {junction.gate}, {junction.area:g} um2, "
                     f"{junction.perimeter:g} um, w {junction.width:g} um")
    for other, value in sorted(extracted.capacitors.items(), key=lambda item: -item[1]):
        lines.append(f"extracted {extracted.bitline} to {other}: {femto(value / rows)} fF per cell")
    least = worst(comparisons)
    verdict = "within" if least.within else "outside"
    lines.append(f"worst ratio {least.ratio:.3f} at {least.bias:g} V, {verdict} {TOLERANCE:.0%}")
    return "\n".join(lines), all(item.within for item in comparisons)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yertime.sizing.bitline")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", default="bitcell_tile")
    parser.add_argument("--bitline", default="BL1")
    parser.add_argument("--rows", type=int, default=bitcell_tile.ROWS)
    parser.add_argument("--pitches", type=int, help="rows the bitline runs over, dummies included")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    if arguments.pitches is None:
        arguments.pitches = arguments.rows

    try:
        kit = kits.load(arguments.kit)
        sizes = size_table.load(arguments.kit)
        supply = kit.SUPPLY
        biases = (supply, supply / 2, 0.0)
        netlist = (ROOT / arguments.build / "extracted" / f"{arguments.cell}.spice").resolve()
        if not netlist.is_file():
            raise BitlineError(f"{netlist}: no extracted netlist; run "
                               + EXTRACT.format(kit=arguments.kit, cell=arguments.cell))
        extracted = read_extracted(netlist, arguments.bitline)
        widths = {(junction.model, junction.length, junction.width) for junction in extracted.junctions}
        if len(widths) != 1:
            raise BitlineError(f"{netlist}: devices of {len(widths)} sizes on {arguments.bitline}")
        model_name, length, width = widths.pop()
        model = read_device_model(kit.model_library(), model_name, length, width)
        rules = read_wire_rules(kit.magicrc().with_suffix(".tech"))
        geometry = core_wire(kit, sizes, rules.halo)
        folder = ROOT / arguments.build / "bitline" / arguments.cell
        text = deck_text(extracted, netlist, kit.model_library(), supply, biases)
        simulated = {bias: value / arguments.rows
                     for bias, value in simulate(folder, text, biases, storage_nodes(extracted), supply).items()}
        table, passed = report(arguments, extracted, model, rules, geometry, simulated, biases)
    except (BitlineError, kits.UnknownKit, size_table.SizesError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
