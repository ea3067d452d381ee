# ----------------------------------------------------------------------------
# __init__.py : cells of each kit
# ----------------------------------------------------------------------------

import importlib

CELLS = {
    "sky130": ("bitcell", "bitcell_tile"),
}


def cell_names(kit_name):
    return CELLS[kit_name]


def draw(kit, name, sizes):
    module = importlib.import_module(f"yertime.cells.{name}")
    return module.layout(kit, sizes)
