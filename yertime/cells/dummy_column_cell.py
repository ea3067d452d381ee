# ----------------------------------------------------------------------------
# dummy_column_cell.py : bitcell with both bitlines tied to VDD
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell

PORTS = ("WL", "VDD", "VSS")

# nets of the bitcell that this cell ties, and the net each joins
TIES = {"BL": "VDD", "BLB": "VDD"}


@dataclass(frozen=True)
class Plan:
    left_strap:  Box
    right_strap: Box


def strap(bitline, supplies):
    # first metal from a bitline to the nearer supply line, as wide as the lines
    supply = min(supplies, key=lambda box: abs(box.left - bitline.left))
    middle = (bitline.bottom + bitline.top) // 2
    half = bitline.width // 2
    return Box(min(bitline.left, supply.left), middle - half, max(bitline.right, supply.right), middle + half)


def plan(core):
    # read from the drawn bitcell: the bitlines and the supply lines
    lines = {name: [port.box for port in core.ports if port.name == name] for name in ("BL", "BLB", "VDD")}
    return Plan(left_strap=strap(lines["BL"][0], lines["VDD"]),
                right_strap=strap(lines["BLB"][0], lines["VDD"]))


def layout(kit, sizes):
    core = bitcell.layout(kit, sizes)
    p = plan(core)
    cell = Cell("dummy_column_cell", grid=kit.GRID, order=PORTS)
    cell.place(core, core.outline.left, core.outline.bottom)
    for label in core.labels:
        cell.label(label.name, label.layer, label.box)

    # bitline straps to VDD
    cell.paint("first_metal", p.left_strap)
    cell.paint("first_metal", p.right_strap)

    for port in core.ports:
        if port.name in PORTS:
            cell.port(port.name, port.layer, port.box, port.use)
    cell.outline = core.outline
    return cell
