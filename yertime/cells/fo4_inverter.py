# ----------------------------------------------------------------------------
# fo4_inverter.py : unit inverter of the fan-out bench
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, centred
from yertime.layout import device
from yertime.layout.device import bounding, down

PORTS = ("A", "Y", "VDD", "VSS")


@dataclass(frozen=True)
class Plan:
    pull_down:    device.Device
    pull_up:      device.Device
    gate_bridge:  Box
    output:       Box
    ptap:         Box
    ptap_contact: Box
    ptap_strap:   tuple
    ntap:         Box
    ntap_contact: Box
    ntap_strap:   tuple
    well:         Box
    outline:      Box


def plan(kit, sizes):
    rule = kit.RULES
    table = sizes["fo4_inverter"]
    contact = rule["licon.1"]
    half = contact // 2
    li_long = half + rule["li.5"]
    tap_width = contact + 2 * rule["licon.5a"]
    tap_height = contact + 2 * rule["licon.7"]

    # NMOS below, PMOS above, gate bars at the outer ends
    pull_down = device.plan(kit, "nfet", table["pull_down_width"], table["pull_down_length"], "G", {"G": "bottom"})
    pull_up = device.plan(kit, "pfet", table["pull_up_width"], table["pull_up_length"], "G", {"G": "top"})
    pull_up_bottom = pull_down.diffusion.top + rule["diff/tap.9"] + rule["diff/tap.8"]
    pull_up = pull_up.moved(0, pull_up_bottom)

    # one poly finger through both devices, drains joined on first metal
    lower, upper = pull_down.fingers[0], pull_up.fingers[0]
    gate_bridge = Box(lower.left, lower.top, lower.right, upper.bottom)
    lower_drain, upper_drain = pull_down.straps[1].metal, pull_up.straps[1].metal
    output = Box(lower_drain.left, lower_drain.bottom, lower_drain.right, upper_drain.top)

    # Put the substrate tap below the NMOS gate bar, not beside the NMOS,
    # because beside it Magic bridges its implant to the PMOS implant with a
    # strip under the implant width.
    bar = pull_down.gate("G", "bottom")
    lower_source, upper_source = pull_down.straps[0].local, pull_up.straps[0].local
    ptap_x = bar.local.left - rule["li.3"] - half
    ptap_y = bar.poly.bottom - rule["poly.4"] - tap_height // 2
    ptap = centred(ptap_x, ptap_y, tap_width, tap_height)
    ptap_contact = centred(ptap_x, ptap_y, contact, contact)
    ptap_strap = (Box(ptap_x - half, ptap_y - li_long, ptap_x + half, lower_source.top),
                  Box(ptap_x - half, lower_source.bottom, lower_source.right, lower_source.top))

    # well tap left of the PMOS source
    ntap_x = -rule["diff/tap.3"] - tap_width // 2
    ntap_y = down((upper_source.bottom + upper_source.top) // 2, kit.GRID)
    ntap = centred(ntap_x, ntap_y, tap_width, tap_height)
    ntap_contact = centred(ntap_x, ntap_y, contact, contact)
    ntap_strap = (Box(ntap_x - li_long, ntap_y - half, upper_source.right, ntap_y + half),)

    # well over the PMOS and its tap
    device_well = pull_up.well
    well = Box(ntap.left - rule["diff/tap.10"], device_well.bottom, device_well.right, device_well.top)

    outline = bounding([pull_down.outline, pull_up.outline, well, ptap, *ptap_strap])
    return Plan(pull_down=pull_down, pull_up=pull_up, gate_bridge=gate_bridge, output=output,
                ptap=ptap, ptap_contact=ptap_contact, ptap_strap=ptap_strap,
                ntap=ntap, ntap_contact=ntap_contact, ntap_strap=ntap_strap, well=well, outline=outline)


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("fo4_inverter", grid=kit.GRID, order=PORTS)
    p.pull_down.paint(cell)
    p.pull_up.paint(cell)
    cell.paint("nwell", p.well)
    cell.paint("poly", p.gate_bridge)
    cell.paint("first_metal", p.output)

    # substrate and well taps
    cell.paint("ptap", p.ptap)
    cell.paint("ptap_contact", p.ptap_contact)
    cell.paint("ntap", p.ntap)
    cell.paint("ntap_contact", p.ntap_contact)
    for strap in p.ptap_strap + p.ntap_strap:
        cell.paint("local_interconnect", strap)

    cell.port("A", "first_metal", p.pull_down.gate("G", "bottom").metal)
    cell.port("Y", "first_metal", p.output)
    cell.port("VDD", "first_metal", p.pull_up.straps[0].metal, use="power")
    cell.port("VSS", "first_metal", p.pull_down.straps[0].metal, use="ground")
    cell.outline = p.outline
    return cell
