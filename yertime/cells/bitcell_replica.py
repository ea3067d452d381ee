# ----------------------------------------------------------------------------
# bitcell_replica.py : bitcell holding a zero onto the replica bitline
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell

PORTS = ("RBL", "BLB", "RWL", "VDD", "VSS")

# bitcell ports under their replica names
RENAMED = {"BL": "RBL", "BLB": "BLB", "WL": "RWL", "VDD": "VDD", "VSS": "VSS"}

# Tie QB to the supply rather than Q to ground, because a tie of Q skips the
# pull-down of the read path and reads about 23% more current at tt.
TIES = {"QB": "VDD"}


@dataclass(frozen=True)
class Plan:
    tie_left:   int
    tie_right:  int
    tie_bottom: int
    tie_top:    int


def plan(kit, sizes):
    # the right pull-up column, from its QB contact to its VDD contact
    core = bitcell.plan(kit, sizes)
    centre = core.width - core.pdiff_centre
    return Plan(tie_left=centre - core.half, tie_right=centre + core.half,
                tie_bottom=core.height - core.q_node_pdiff, tie_top=core.height)


def layout(kit, sizes):
    core = bitcell.layout(kit, sizes)
    p = plan(kit, sizes)
    cell = Cell("bitcell_replica", grid=kit.GRID, order=PORTS)
    cell.place(core, core.outline.left, core.outline.bottom)
    for label in core.labels:
        if label.name not in TIES:
            cell.label(label.name, label.layer, label.box)

    # local interconnect over the right pull-up, QB to VDD
    cell.paint("local_interconnect", Box(p.tie_left, p.tie_bottom, p.tie_right, p.tie_top))

    for port in core.ports:
        cell.port(RENAMED[port.name], port.layer, port.box, port.use)
    cell.outline = core.outline
    return cell
