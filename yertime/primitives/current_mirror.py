# ----------------------------------------------------------------------------
# current_mirror.py : NMOS mirror, ratio by finger count
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.primitives import guard_ring

PORTS   = ("IREF", "IOUT", "VSS")
DUMMIES = 1
GATE    = "G"
TRACKS  = ("VSS", "IOUT")


def device_order(reference, output):
    """Device of each finger: half the outputs, the reference, the other half."""
    if reference < 2 or reference % 2 or output < 4 or output % 4:
        raise LayoutError(f"current_mirror: a centred order with common sources needs an even reference "
                          f"and outputs in fours, not {reference} and {output} fingers")
    return ("IOUT",) * (output // 2) + ("IREF",) * reference + ("IOUT",) * (output // 2)


def strap_nets(drains):
    """Sources on even diffusions, each pair of fingers sharing its drain."""
    nets = ["VSS"]
    for index, drain in enumerate(drains):
        nets.append(drain if index % 2 == 0 else "VSS")
    return nets


@dataclass(frozen=True)
class Plan:
    device: device.Device
    ring: guard_ring.Ring
    nets: tuple
    bridges: tuple
    diodes: tuple
    ports: tuple
    outline: Box


def plan(kit, sizes):
    table = sizes["current_mirror"]
    drains = device_order(table["reference_fingers"], table["output_fingers"])
    nets = ("VSS",) * DUMMIES + tuple(strap_nets(drains)) + ("VSS",) * DUMMIES
    joins = tuple(tuple(index for index, name in enumerate(nets) if name == net) for net in TRACKS)

    mirror = device.plan(kit, "nfet", table["finger_width"], table["length"], GATE * len(drains),
                         {GATE: "top"}, dummies=(DUMMIES, DUMMIES), dummy_end="bottom", joins=joins)
    mirror, ring = guard_ring.around(kit, mirror)

    # outer sources, and the dummy gates on them, to the ring's sides
    _, right, _, left = ring.local
    first, last = mirror.straps[0].local, mirror.straps[-1].local
    bridges = (Box(left.left, first.bottom, first.right, first.top),
               Box(last.left, last.bottom, right.right, last.top))

    # reference drains up to the gate bar
    gate = mirror.gate(GATE, "top").metal
    diodes = tuple(Box(strap.metal.left, strap.metal.bottom, strap.metal.right, gate.top)
                   for strap, net in zip(mirror.straps, nets) if net == "IREF")

    ports = (("IREF", "first_metal", gate, "signal"),
             ("IOUT", "second_metal", mirror.tracks[TRACKS.index("IOUT")], "signal"),
             ("VSS", "first_metal", ring.metal[0], "ground"))
    return Plan(device=mirror, ring=ring, nets=nets, bridges=bridges, diodes=diodes,
                ports=ports, outline=ring.outline)


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("current_mirror", grid=kit.GRID, order=PORTS)
    p.ring.paint(cell)
    p.device.paint(cell)
    for box in p.bridges:
        cell.paint("local_interconnect", box)
    for box in p.diodes:
        cell.paint("first_metal", box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    cell.outline = p.outline
    return cell
