# ----------------------------------------------------------------------------
# gds.py : one cell of a GDS file, flattened
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from yertime.checks import CheckError

# the HEADER record that opens every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"


def read_cell(path, name):
    # Test the header first, because KLayout also reads OASIS, DXF and CIF.
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
        if header != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS stream")
        layout = db.Layout()
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise CheckError(f"cannot read {path}: {reason}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell named {name}")
    return layout, cell


def region(layout, cell, layer):
    """All shapes of one layer in the cell and its subcells, merged."""
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def location(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f}) um"


def own_region(layout, cell, layer):
    """Shapes of one layer in the cell itself, without its subcells."""
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def placements(layout, cell, names):
    """Each instance of the named cells in cell and below, as (name, transformation), leaving them unopened."""
    found = []

    def walk(parent, above):
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            for transformation in instance.cell_inst.each_cplx_trans():
                whole = above * transformation
                if child.name in names:
                    found.append((child.name, whole))
                else:
                    walk(child, whole)

    walk(cell, db.ICplxTrans())
    return found
