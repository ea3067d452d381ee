# ----------------------------------------------------------------------------
# __init__.py : cells of each kit
# ----------------------------------------------------------------------------

import importlib

CELLS = {
    "sky130": ("bitcell", "bitcell_tile", "dummy_row_cell", "dummy_column_cell", "tiled_array"),
}

# packages that hold the module of a cell
PACKAGES = ("yertime.cells", "yertime.primitives")


def cell_names(kit_name):
    return CELLS[kit_name]


def module(name):
    for package in PACKAGES:
        try:
            return importlib.import_module(f"{package}.{name}")
        except ModuleNotFoundError as error:
            if error.name != f"{package}.{name}":
                raise
    raise ModuleNotFoundError(f"no cell {name!r} in {' or '.join(PACKAGES)}")


def draw(kit, name, sizes):
    return module(name).layout(kit, sizes)
