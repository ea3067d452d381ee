# ----------------------------------------------------------------------------
# tiled_array.py : cell stepped and mirrored, dummies on chosen edges
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime import cells
from yertime.cells import bitcell, dummy_column_cell, dummy_row_cell
from yertime.layout import Box, Cell, LayoutError

EDGES = ("top", "bottom", "left", "right")

# nets of the core that run along a row or a column, numbered by it
ROW_NETS    = ("WL",)
COLUMN_NETS = ("BL", "BLB")

# what a row net joins in a dummy row, and a column net in a dummy column
TIES = {**dummy_row_cell.TIES, **dummy_column_cell.TIES}

# the sign-off array: 4 by 4 bitcells with a dummy cell on every edge
ROWS    = 4
COLUMNS = 4
PARTS   = {"core": "bitcell", "dummy_row": "dummy_row_cell", "dummy_column": "dummy_column_cell"}


def port_order(core_ports, rows, columns, row_nets=ROW_NETS, column_nets=COLUMN_NETS):
    return (tuple(f"{name}{column}" for column in range(columns) for name in core_ports if name in column_nets)
            + tuple(f"{name}{row}" for row in range(rows) for name in core_ports if name in row_nets)
            + tuple(name for name in core_ports if name not in row_nets + column_nets))


PORTS = port_order(bitcell.PORTS, ROWS, COLUMNS)


@dataclass(frozen=True)
class Site:
    name:   str
    role:   str
    row:    int
    column: int
    flip_x: bool
    flip_y: bool


def checked_edges(edges):
    if isinstance(edges, str):
        edges = (edges,)
    edges = set(edges)
    unknown = sorted(edges - set(EDGES))
    if unknown:
        raise LayoutError(f"unknown array edge {', '.join(map(repr, unknown))}; "
                          f"edges are {', '.join(EDGES)}")
    return edges


def sites(rows, columns, edges):
    # Count indices from the first core cell, so that a dummy row below the
    # core is row -1 and the parity of every index gives its flip.
    if rows < 1 or columns < 1:
        raise LayoutError(f"an array needs at least one row and one column, not {rows} x {columns}")
    edges = checked_edges(edges)
    row_range = range(-1 if "bottom" in edges else 0, rows + 1 if "top" in edges else rows)
    column_range = range(-1 if "left" in edges else 0, columns + 1 if "right" in edges else columns)
    found = []
    for row in row_range:
        for column in column_range:
            row_side = "bottom" if row < 0 else "top" if row >= rows else None
            column_side = "left" if column < 0 else "right" if column >= columns else None

            # A dummy column cell takes each corner, so that it passes the
            # grounded wordline of the dummy row on and ties its own bitlines.
            if column_side and row_side:
                role, name = "dummy_column", f"dummy_{row_side}_{column_side}"
            elif column_side:
                role, name = "dummy_column", f"dummy_{column_side}_r{row}"
            elif row_side:
                role, name = "dummy_row", f"dummy_{row_side}_c{column}"
            else:
                role, name = "core", f"core_r{row}_c{column}"

            # odd columns mirrored in x, odd rows mirrored in y
            found.append(Site(name, role, row, column, column % 2 == 1, row % 2 == 1))
    return found


def tied(port, site, rows, columns, row_nets=ROW_NETS, column_nets=COLUMN_NETS):
    in_dummy_row = not 0 <= site.row < rows
    in_dummy_column = not 0 <= site.column < columns
    return (port in row_nets and in_dummy_row) or (port in column_nets and in_dummy_column)


def net(port, site, rows, columns, ties=TIES, row_nets=ROW_NETS, column_nets=COLUMN_NETS):
    if tied(port, site, rows, columns, row_nets, column_nets):
        return ties[port]
    if port in row_nets:
        return f"{port}{site.row}"
    if port in column_nets:
        return f"{port}{site.column}"
    return port


def tiled(name, core, rows, columns, edges=(), dummy_row=None, dummy_column=None,
          row_nets=ROW_NETS, column_nets=COLUMN_NETS):
    """Step core over rows and columns, with dummy cells on the given edges, all as instances."""
    edges = checked_edges(edges)
    parts = {"core": core, "dummy_row": dummy_row, "dummy_column": dummy_column}
    needed = {"dummy_row": {"top", "bottom"}, "dummy_column": {"left", "right"}}
    for role, sides in needed.items():
        if edges & sides and parts[role] is None:
            raise LayoutError(f"{name}: edges {', '.join(sorted(edges & sides))} need a {role} cell")
    W, H = core.outline.width, core.outline.height
    for role, part in parts.items():
        if part is not None and (part.outline.width, part.outline.height) != (W, H):
            raise LayoutError(f"{name}: the {role} cell {part.name} is {part.outline.width} x "
                              f"{part.outline.height} nm, the core {W} x {H} nm")

    cell = Cell(name, grid=core.grid, order=port_order(core.port_names(), rows, columns, row_nets, column_nets))
    placed = sites(rows, columns, edges)
    first_row = min(site.row for site in placed)
    first_column = min(site.column for site in placed)
    for site in placed:
        part = parts[site.role]
        moved = cell.instance(part, (site.column - first_column) * W, (site.row - first_row) * H,
                              site.flip_x, site.flip_y, name=site.name)

        # Leave a tied net unlabelled, because a dummy cell joins it to a supply.
        for port in part.ports:
            if not tied(port.name, site, rows, columns, row_nets, column_nets):
                cell.port(net(port.name, site, rows, columns, row_nets=row_nets, column_nets=column_nets),
                          port.layer, moved(port.box), port.use)

    last_row = max(site.row for site in placed)
    last_column = max(site.column for site in placed)
    cell.outline = Box(0, 0, (last_column - first_column + 1) * W, (last_row - first_row + 1) * H)
    return cell


def layout(kit, sizes):
    drawn = {role: cells.draw(kit, part, sizes) for role, part in PARTS.items()}
    return tiled("tiled_array", drawn["core"], ROWS, COLUMNS, EDGES, drawn["dummy_row"], drawn["dummy_column"])
