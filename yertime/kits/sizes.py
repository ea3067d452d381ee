# ----------------------------------------------------------------------------
# sizes.py : sizes table and the kit Tcl file
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

from yertime import kits

ROOT = Path(__file__).resolve().parents[2]


class SizesError(ValueError):
    pass


def sizes_path(kit_name):
    return ROOT / "sizes" / f"{kit_name}.toml"


def load(kit_name, path=None):
    kits.load(kit_name)
    path = Path(path) if path else sizes_path(kit_name)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: {error}") from None
    for cell, values in table.items():
        for key, value in values.items():
            if not isinstance(value, int) or value <= 0:
                raise SizesError(f"{path}: {cell}.{key} = {value!r} is not a positive whole number of nm or fingers")
    return table


def is_count(key):
    # finger counts stand beside the sizes in nm
    return key == "fingers" or key.endswith("_fingers")


def kit_value(key, value):
    return f"{value}" if is_count(key) else f"{value / 1000:g}"


def kit_tcl(kit_name, table, parametric=False):
    kit = kits.load(kit_name)
    if parametric:
        # The size is looked up only so that an unknown key still fails the netlist.
        held, writer = "size names", "python -m yertime.xschem --parametric; sizes by parameter name"
        size = ["    dict get $kit_sizes $cell $key", '    return "{$key}"']
    else:
        held, writer = "sizes", "python -m yertime kit; sizes in um, finger counts as counts"
        size = ["    return [dict get $kit_sizes $cell $key]"]
    lines = [
        "# " + "-" * 76,
        f"# kit.tcl : {kit_name} models and {held} for xschem, generated",
        "# " + "-" * 76,
        f"# Written by {writer}.",
        "",
        f"set kit_name {kit_name}",
    ]
    lines += [f"set kit_model({kind}) {model}" for kind, model in kit.DEVICES.items()]
    lines.append("set kit_sizes [dict create]")
    for cell, values in table.items():
        for key, value in values.items():
            lines.append(f"dict set kit_sizes {cell} {key} {kit_value(key, value)}")
    lines += [
        "",
        "proc kit_model {kind} {",
        "    global kit_model",
        "    return $kit_model($kind)",
        "}",
        "",
        "proc kit_size {cell key} {",
        "    global kit_sizes",
        *size,
        "}",
        "",
    ]
    return "\n".join(lines)


def write_kit_tcl(kit_name, out, parametric=False):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(kit_tcl(kit_name, load(kit_name), parametric))
    return out
