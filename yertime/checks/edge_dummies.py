# ----------------------------------------------------------------------------
# edge_dummies.py : dummy rows and columns round each array core
# ----------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from yertime.checks import CheckError, gds, layers, over_cells

NAME = "edge_dummies"
FLAG = "no dummy beyond the core"

EDGES = ("bottom", "top", "left", "right")

CORNERS = {
    "lower left":  ("bottom", "left"),
    "lower right": ("bottom", "right"),
    "upper left":  ("top",    "left"),
    "upper right": ("top",    "right"),
}

# dummy of each edge
SIDES = {"row_dummy": ("bottom", "top"), "column_dummy": ("left", "right")}


class Array(NamedTuple):
    core:         str
    row_dummy:    str | None = None
    column_dummy: str | None = None
    corner_dummy: str | None = None
    edges:        tuple = EDGES


# Core and dummy cells of each array, and the edges that carry dummies. The
# edges are stated here, apart from the drawing, so that a slice drawn
# without one of its dummy rows is flagged.
ARRAYS = {
    "sky130": {
        "tiled_array": Array(core="bitcell", row_dummy="dummy_row_cell",
                             column_dummy="dummy_column_cell", corner_dummy="dummy_column_cell",
                             edges=EDGES),
        "bit_slice":   Array(core="bitcell", row_dummy="dummy_row_cell", edges=("bottom", "top")),
    },
}


def kit_arrays(kit_name):
    try:
        return ARRAYS[kit_name]
    except KeyError:
        raise CheckError(f"no list of arrays for kit '{kit_name}': the known kits are "
                         f"{', '.join(ARRAYS)}") from None


def listed_cells(kit_name):
    return tuple(kit_arrays(kit_name))


def pitch_box(layout, name, boundary):
    shapes = gds.own_region(layout, layout.cell(name), boundary)
    if shapes.is_empty():
        raise CheckError(f"{name} holds no {boundary} box, which gives the pitch of its instances")
    if shapes.count() != 1 or not shapes.is_box():
        raise CheckError(f"the {boundary} shapes of {name} are not one box")
    return shapes.bbox()


def listed_sides(array):
    """Edges and corners of array that must carry dummies, in the order of EDGES and CORNERS."""
    edges   = (array.edges,) if isinstance(array.edges, str) else tuple(array.edges)
    unknown = sorted(set(edges) - set(EDGES))
    if unknown:
        raise CheckError(f"its entry in ARRAYS names the unknown edge{'s' if len(unknown) > 1 else ''} "
                         f"{', '.join(map(repr, unknown))} (the edges are {', '.join(EDGES)})")
    if not edges:
        raise CheckError("its entry in ARRAYS lists no edges, so nothing of it would be checked")
    for role, sides in SIDES.items():
        listed = [edge for edge in sides if edge in edges]
        if listed and getattr(array, role) is None:
            raise CheckError(f"its entry in ARRAYS lists the {' and '.join(listed)} "
                             f"edge{'s' if len(listed) > 1 else ''} but no {role.replace('_', ' ')}")
    corners = [corner for corner, pair in CORNERS.items() if all(edge in edges for edge in pair)]
    if corners and array.corner_dummy is None:
        raise CheckError(f"its entry in ARRAYS lists the {', '.join(corners)} "
                         f"corner{'s' if len(corners) > 1 else ''} but no corner dummy")
    return [edge for edge in EDGES if edge in edges], corners


def cell_names(array):
    named = (array.core, array.row_dummy, array.column_dummy, array.corner_dummy)
    return {name for name in named if name is not None}


def instance_boxes(layout, cell, names, boundary):
    found   = gds.placements(layout, cell, names)
    pitches = {name: pitch_box(layout, name, boundary) for name in sorted({name for name, _ in found})}
    boxes   = {name: [] for name in names}
    for name, transformation in found:
        box = pitches[name].transformed(transformation)
        if not transformation.is_ortho():
            raise CheckError(f"{name} at {gds.location(box, layout.dbu)} is turned by "
                             f"{transformation.angle:g} degrees, not by a multiple of 90")
        boxes[name].append(box)
    return boxes


def core_grid(boxes, core):
    # Refuse a core with holes or gaps, because its edges are then undefined.
    if not boxes:
        raise CheckError(f"holds no {core} instance")
    columns  = sorted({(box.left, box.right) for box in boxes})
    rows     = sorted({(box.bottom, box.top) for box in boxes})
    places   = {(box.left, box.bottom, box.right, box.top) for box in boxes}
    abutting = all(first[1] == second[0] for spans in (columns, rows) for first, second in zip(spans, spans[1:]))
    if not abutting or len(places) != len(boxes) or len(boxes) != len(columns) * len(rows):
        raise CheckError(f"its {len(boxes)} {core} instances are not a full grid of abutting columns and rows")
    return columns, rows


# ----------------------------------------------------------------------------
# Dummy sites round the core
# ----------------------------------------------------------------------------

def beyond(box, core, edge):
    # box outside the core, its inner side on the edge
    return {"bottom": box.top == core.bottom, "top":   box.bottom == core.top,
            "left":   box.right == core.left, "right": box.left == core.right}[edge]


def along(box, edge):
    return (box.left, box.right) if edge in ("bottom", "top") else (box.bottom, box.top)


def edge_sites(core, columns, rows, edges):
    for edge in edges:
        horizontal = edge in ("bottom", "top")
        line       = {"bottom": core.bottom, "top": core.top, "left": core.left, "right": core.right}[edge]
        for number, (low, high) in enumerate(columns if horizontal else rows):
            label = f"{edge} edge, {'column' if horizontal else 'row'} {number}"
            mark  = db.Box(low, line, high, line) if horizontal else db.Box(line, low, line, high)
            yield label, mark, edge, low, high


def edge_fault(boxes, wanted, others, core, edge, low, high):
    def spans(name):
        return [along(box, edge) for box in boxes[name] if beyond(box, core, edge)]

    for name in others:
        if any(start < high and end > low for start, end in spans(name)):
            return f"holds {name} where a {wanted} belongs"
    if not any(start <= low and end >= high for start, end in spans(wanted)):
        return f"has {FLAG}"
    return None


def corner_fault(boxes, wanted, others, core, edges):
    def placed(name):
        return any(all(beyond(box, core, edge) for edge in edges) for box in boxes[name])

    for name in others:
        if placed(name):
            return f"holds {name} where a {wanted} belongs"
    if not placed(wanted):
        return f"has {FLAG}"
    return None


def check_array(layout, cell, array, boundary):
    edges, corners = listed_sides(array)
    names          = cell_names(array)
    boxes          = instance_boxes(layout, cell, names, boundary)
    columns, rows  = core_grid(boxes[array.core], array.core)
    core           = db.Box(columns[0][0], rows[0][0], columns[-1][1], rows[-1][1])
    dummies        = names - {array.core}

    flags = []
    for label, mark, edge, low, high in edge_sites(core, columns, rows, edges):
        wanted = array.row_dummy if edge in SIDES["row_dummy"] else array.column_dummy
        fault  = edge_fault(boxes, wanted, sorted(dummies - {wanted}), core, edge, low, high)
        if fault:
            flags.append(f"{label} at {gds.location(mark, layout.dbu)} {fault}")
    for corner in corners:
        pair  = CORNERS[corner]
        x     = core.left if "left" in pair else core.right
        y     = core.bottom if "bottom" in pair else core.top
        mark  = db.Box(x, y, x, y)
        fault = corner_fault(boxes, array.corner_dummy, sorted(dummies - {array.corner_dummy}), core, pair)
        if fault:
            flags.append(f"{corner} corner at {gds.location(mark, layout.dbu)} {fault}")
    return flags


# ----------------------------------------------------------------------------
# Arrays of one kit
# ----------------------------------------------------------------------------

def run(names, folder, kit_name):
    names = list(dict.fromkeys(names))
    if not names:
        return [f"{NAME}: no arrays to check"], 1
    try:
        boundary = layers.boundary_layer(kit_name)
        arrays   = kit_arrays(kit_name)
    except CheckError as error:
        return [f"{NAME}: {error}"], 1

    def read(name):
        if name not in arrays:
            raise CheckError(f"not a listed array of kit '{kit_name}', so its core and dummy cells are "
                             f"unknown (listed: {', '.join(arrays)})")
        layout, cell = gds.read_cell(Path(folder, f"{name}.gds"), name)
        return check_array(layout, cell, arrays[name], boundary)

    return over_cells(NAME, names, read, "array", "dummy site")
