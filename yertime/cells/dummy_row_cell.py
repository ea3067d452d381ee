# ----------------------------------------------------------------------------
# dummy_row_cell.py : bitcell with its wordline tied to ground
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell

PORTS = ("BL", "BLB", "VDD", "VSS")

# nets of the bitcell that this cell ties, and the net each joins
TIES = {"WL": "VSS"}


@dataclass(frozen=True)
class Plan:
    strap_left:   int
    strap_right:  int
    strap_bottom: int
    strap_top:    int


def plan(core, grid):
    # read from the drawn bitcell: the wordline and the lower ground line
    wordline = next(port.box for port in core.ports if port.name == "WL")
    ground = min((port.box for port in core.ports if port.name == "VSS"), key=lambda box: box.bottom)
    half = wordline.height // 2
    centre = (wordline.left + wordline.right) // 2 // grid * grid
    return Plan(strap_left=centre - half, strap_right=centre + half,
                strap_bottom=ground.bottom, strap_top=wordline.top)


def layout(kit, sizes):
    core = bitcell.layout(kit, sizes)
    p = plan(core, kit.GRID)
    cell = Cell("dummy_row_cell", grid=kit.GRID, order=PORTS)
    cell.place(core, core.outline.left, core.outline.bottom)
    for label in core.labels:
        cell.label(label.name, label.layer, label.box)

    # wordline strap down to the ground line, as wide as the wordline
    cell.paint("second_metal", Box(p.strap_left, p.strap_bottom, p.strap_right, p.strap_top))

    for port in core.ports:
        if port.name in PORTS:
            cell.port(port.name, port.layer, port.box, port.use)
    cell.outline = core.outline
    return cell
