# ----------------------------------------------------------------------------
# __init__.py : cells of each kit and their modules
# ----------------------------------------------------------------------------

import importlib

MODULES = {
    "bitcell":           "yertime.cells.bitcell",
    "bitcell_tile":      "yertime.cells.bitcell_tile",
    "dummy_row_cell":    "yertime.cells.dummy_row_cell",
    "dummy_column_cell": "yertime.cells.dummy_column_cell",
    "bitcell_replica":   "yertime.cells.bitcell_replica",
    "fo4_inverter":      "yertime.cells.fo4_inverter",
    "wl_driver":         "yertime.cells.wl_driver",
    "wl_driver_column":  "yertime.cells.wl_driver_column",
    "tiled_array":       "yertime.primitives.tiled_array",
    "guard_ring":        "yertime.primitives.guard_ring",
    "matched_pair":      "yertime.primitives.matched_pair",
    "current_mirror":    "yertime.primitives.current_mirror",
    "precharge":         "yertime.cells.precharge",
    "column_mux":        "yertime.cells.column_mux",
    "write_driver":      "yertime.cells.write_driver",
    "dout_latch":        "yertime.cells.dout_latch",
    "sense_amp":         "yertime.cells.sense_amp",
    "bit_slice":         "yertime.cells.bit_slice",
}

CELLS = {
    "sky130": tuple(MODULES),
}


def cell_names(kit_name):
    return CELLS[kit_name]


def module(name):
    try:
        return importlib.import_module(MODULES[name])
    except KeyError:
        raise KeyError(f"no cell {name!r}: the cells are {', '.join(MODULES)}") from None


def draw(kit, name, sizes):
    return module(name).layout(kit, sizes)
