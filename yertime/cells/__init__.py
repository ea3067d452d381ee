# ----------------------------------------------------------------------------
# __init__.py : cells of each kit
# ----------------------------------------------------------------------------

import importlib
import sys

MODULES = {
    "bitcell":        "yertime.cells.bitcell",
    "bitcell_tile":   "yertime.cells.bitcell_tile",
    "guard_ring":     "yertime.primitives.guard_ring",
    "matched_pair":   "yertime.primitives.matched_pair",
    "current_mirror": "yertime.primitives.current_mirror",
}

CELLS = {
    "sky130": ("bitcell", "bitcell_tile", "guard_ring", "matched_pair", "current_mirror"),
}


# Register the primitives under yertime.cells too, because every view and
# test imports a cell as yertime.cells.NAME.
for _name, _path in MODULES.items():
    if not _path.startswith(f"{__name__}."):
        sys.modules.setdefault(f"{__name__}.{_name}", importlib.import_module(_path))


def cell_names(kit_name):
    return CELLS[kit_name]


def module(name):
    return importlib.import_module(MODULES[name])


def draw(kit, name, sizes):
    return module(name).layout(kit, sizes)
