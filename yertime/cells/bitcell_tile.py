# ----------------------------------------------------------------------------
# bitcell_tile.py : 3 by 3 bitcells mirrored in rows and columns
# ----------------------------------------------------------------------------

from yertime.cells import bitcell
from yertime.layout import Box, Cell

ROWS    = 3
COLUMNS = 3

PORTS = (tuple(f"{name}{column}" for column in range(COLUMNS) for name in ("BL", "BLB"))
         + tuple(f"WL{row}" for row in range(ROWS)) + ("VDD", "VSS"))


def port_name(name, row, column):
    if name in ("BL", "BLB"):
        return f"{name}{column}"
    if name == "WL":
        return f"WL{row}"
    return name


def layout(kit, sizes):
    core = bitcell.layout(kit, sizes)
    W, H = core.outline.width, core.outline.height
    cell = Cell("bitcell_tile", grid=kit.GRID, order=PORTS)

    # odd columns mirrored in x, odd rows mirrored in y
    for row in range(ROWS):
        for column in range(COLUMNS):
            moved = cell.place(core, column * W, row * H, flip_x=column % 2 == 1, flip_y=row % 2 == 1)
            for port in core.ports:
                cell.port(port_name(port.name, row, column), port.layer, moved(port.box), port.use)

    cell.outline = Box(0, 0, COLUMNS * W, ROWS * H)
    return cell
