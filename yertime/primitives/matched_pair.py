# ----------------------------------------------------------------------------
# matched_pair.py : two devices in common centroid
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.primitives import guard_ring

PORTS   = ("DA", "DB", "GA", "GB", "S", "VSS")
DUMMIES = 1
ENDS    = {"A": "top", "B": "bottom"}


def finger_order(fingers):
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"matched_pair: common centroid needs an even finger count a device, not {fingers}")
    return "ABBA" * (fingers // 2)


def strap_nets(order):
    """Net of each diffusion, left to right, starting on the drain of the first finger."""
    nets = [f"D{order[0]}"]
    for letter in order:
        drain = f"D{letter}"
        if nets[-1] == drain:
            nets.append("S")
        elif nets[-1] == "S":
            nets.append(drain)
        else:
            raise LayoutError(f"matched_pair: order {order} puts {letter} beside the drain {nets[-1]}")
    return nets


@dataclass(frozen=True)
class Pair:
    device: device.Device
    nets: tuple       # net of each diffusion, left to right
    shared: tuple     # nets on a second-metal track, in track order


@dataclass(frozen=True)
class Plan:
    device: device.Device
    ring: guard_ring.Ring
    nets: tuple
    ports: tuple
    outline: Box


def pair(kit, kind, finger_width, length, fingers):
    """Plan the two devices of a pair, of kind nfet or pfet, without a ring."""
    order = finger_order(fingers)

    # Put each dummy's outer diffusion, and so its gate, on the drain it
    # shares, because LVS drops a device only when its gate, source and
    # drain are one net.
    inner = strap_nets(order)
    nets = (inner[0],) * DUMMIES + tuple(inner) + (inner[-1],) * DUMMIES
    shared = tuple(net for net in dict.fromkeys(nets) if nets.count(net) > 1)
    joins = tuple(tuple(index for index, name in enumerate(nets) if name == net) for net in shared)

    placed = device.plan(kit, kind, finger_width, length, order, ENDS,
                         dummies=(DUMMIES, DUMMIES), dummy_end="bottom", joins=joins)
    return Pair(device=placed, nets=nets, shared=shared)


def plan(kit, sizes):
    table = sizes["matched_pair"]
    unringed = pair(kit, "nfet", table["finger_width"], table["length"], table["fingers"])
    nets, shared = unringed.nets, unringed.shared
    pair_device, ring = guard_ring.around(kit, unringed.device)

    # drains and source on their track, or on the strap of a lone diffusion
    ports = []
    for net in ("DA", "DB", "S"):
        if net in shared:
            ports.append((net, "second_metal", pair_device.tracks[shared.index(net)], "signal"))
        else:
            ports.append((net, "first_metal", pair_device.straps[nets.index(net)].metal, "signal"))
    ports += [("GA", "first_metal", pair_device.gate("A", ENDS["A"]).metal, "signal"),
              ("GB", "first_metal", pair_device.gate("B", ENDS["B"]).metal, "signal"),
              ("VSS", "first_metal", ring.metal[0], "ground")]
    return Plan(device=pair_device, ring=ring, nets=nets, ports=tuple(ports), outline=ring.outline)


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("matched_pair", grid=kit.GRID, order=PORTS)
    p.ring.paint(cell)
    p.device.paint(cell)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    cell.outline = p.outline
    return cell
