# ----------------------------------------------------------------------------
# wl_driver.py : wordline driver, NAND2 and inverter on one row
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell, LayoutError, centred
from yertime.layout import device
from yertime.layout.device import up

PORTS = ("ROW", "WL_EN", "WL", "VDD", "VSS")

# fingers of the devices whose sources lie on the row edges
FINGERS = 2


@dataclass(frozen=True)
class Plan:
    height:         int
    width:          int
    row_pmos:       device.Device
    row_nmos:       device.Device
    enable_nmos:    device.Device
    enable_pmos:    device.Device
    inverter_pmos:  device.Device
    inverter_nmos:  device.Device
    supply_rails:   tuple    # first metal, VDD, left to right
    supply_edges:   tuple    # second metal, VDD of the row device on the row edges
    supply_straps:  tuple    # first metal, PMOS sources to their rails
    well_taps:      tuple    # (tap, contact, local, local contact) under the first two rails
    wells:          tuple
    bridges:        tuple    # poly from PMOS fingers to NMOS fingers
    stack_link:     tuple    # local interconnect of the NAND stack node
    nand_link:      tuple    # first metal from the enable drain to its via
    enable_rail:    Box
    nand_track:     Box      # second metal of the NAND output
    nand_pad:       Box      # first metal beside the inverter gate bar
    wordline:       Box      # second metal to the right edge
    ground_rails:   tuple    # second metal, VSS, bottom and top edge
    vias:           tuple    # first via tiles added to the devices' own
    ground_tap:     tuple    # (tap, contact, local, local contact, metal, via) at the top right corner
    outline:        Box


def shared(kit, kind, width, length, end, height, joins):
    # two fingers, sources on the row edges
    plan = device.plan(kit, kind, width, length, "GG", {"G": end}, joins=joins, pitch=height // FINGERS)
    plan = device.transposed(plan)
    return plan.moved(0, -centre_y(plan.straps[0]))


def island(kit, kind, width, length, end, height):
    # one finger inside the row
    plan = device.transposed(device.plan(kit, kind, width, length, "G", {"G": end}))
    return plan.moved(0, (height - plan.diffusion.height) // 2)


def centre_y(strap):
    return (strap.local.bottom + strap.local.top) // 2


def centre_x(box):
    return (box.left + box.right) // 2


def placed_at(plan, left):
    return plan.moved(left - plan.diffusion.left, 0)


def poly_contacts(plan):
    return [box for name, box in plan.shapes if name == "poly_contact"]


def slot_x(plan):
    # slot kept free of local contacts
    return centre_x(next(box for name, box in plan.shapes if name == "first_via"))


def strap_metal(plan):
    return Box(min(strap.metal.left for strap in plan.straps), min(strap.metal.bottom for strap in plan.straps),
               max(strap.metal.right for strap in plan.straps), max(strap.metal.top for strap in plan.straps))


def strap_local(plan):
    return Box(min(strap.local.left for strap in plan.straps), min(strap.local.bottom for strap in plan.straps),
               max(strap.local.right for strap in plan.straps), max(strap.local.top for strap in plan.straps))


def plan(kit, sizes):
    rule = kit.RULES
    grid = kit.GRID
    table = sizes["wl_driver"]
    if table["fingers"] != FINGERS or table["enable_fingers"] != 1:
        raise LayoutError(f"wl_driver draws {FINGERS} fingers a source-edge device and one enable finger, "
                          f"not {table['fingers']} and {table['enable_fingers']}")
    core = bitcell.plan(kit, sizes)
    H = core.height
    length = table["length"]
    contact = rule["licon.1"]
    half = contact // 2
    via_half = rule["via.1a + 2 * via.4a"] // 2
    via_surround = rule["via.5a"] - rule["via.4a"]
    via_end = via_half + via_surround
    middle = H // 2
    tap_width = contact + 2 * rule["licon.5a"]
    tap_height = contact + 2 * rule["licon.7"]
    li_long = half + rule["li.5"]
    rail_width = 2 * (tap_width // 2 + rule["diff/tap.10"]) - 2 * rule["m1.2"]
    well_gap = rule["diff/tap.8"] + rule["diff/tap.9"]

    # devices, gate bars on the sides named
    row_pmos = shared(kit, "pfet", table["nand_pmos_width"], length, "bottom", H, ((1,),))
    row_nmos = shared(kit, "nfet", table["row_nmos_width"], length, "bottom", H, ((0,),))
    enable_nmos = island(kit, "nfet", table["enable_nmos_width"], length, "top", H)
    enable_pmos = shared(kit, "pfet", table["nand_pmos_width"], length, "bottom", H, ((1,),))
    inverter_pmos = shared(kit, "pfet", table["inverter_pmos_width"], length, "bottom", H, ((1,),))
    inverter_nmos = shared(kit, "nfet", table["inverter_nmos_width"], length, "top", H, ((1,),))

    # first supply rail and well tap
    first_tap_x = tap_width // 2 + rule["diff/tap.10"]
    first_rail = Box(first_tap_x - rail_width // 2, -via_end, first_tap_x + rail_width // 2, H + via_end)

    # row PMOS, gate bar on ROW
    bar = row_pmos.gates[0]
    row_pmos = placed_at(row_pmos, row_pmos.diffusion.left + first_rail.right + rule["m1.2"] - bar.metal.left)

    # row NMOS, bar reached by poly
    bar = row_nmos.gates[0]
    contact_reach = row_nmos.diffusion.left - min(box.left for box in poly_contacts(row_nmos))
    gap = max(well_gap, rule["licon.9 + psdm.5a"] + contact_reach)
    row_nmos = placed_at(row_nmos, up(row_pmos.diffusion.right + gap, grid))
    bridges = [Box(row_pmos.diffusion.right, finger.bottom, row_nmos.gates[0].poly.right, finger.top)
               for finger in row_pmos.fingers]

    # enable NMOS and the via gap
    row_metal = strap_metal(row_nmos)
    row_local = strap_local(row_nmos)
    nand_via_x = row_metal.right + rule["m1.2"] + via_half
    pad_right = nand_via_x + via_half + via_surround
    enable = enable_nmos
    source, drain = enable.straps
    link_left = row_local.right + rule["li.3"]
    link_right = link_left + contact
    left = max(pad_right + rule["m1.2"] - (strap_metal(enable).left - enable.diffusion.left),
               link_right + rule["li.3"] - (drain.local.left - enable.diffusion.left),
               row_nmos.diffusion.right + 2 * rule["poly.8"] + rule["poly.2"],
               row_nmos.diffusion.right + rule["diff/tap.3"])
    enable_nmos = placed_at(enable, up(left, grid))
    source, drain = enable_nmos.straps
    centre_strap = row_nmos.straps[1].local
    stack_link = (Box(centre_strap.right - contact, centre_strap.bottom, link_right, centre_strap.top),
                  Box(link_left, source.local.bottom, link_right, centre_strap.top),
                  Box(link_left, source.local.bottom, source.local.left + contact, source.local.top))
    nand_link = (Box(nand_via_x - via_half, middle - via_end, pad_right, drain.metal.top),
                 Box(nand_via_x - via_half, drain.metal.bottom, drain.metal.left + contact, drain.metal.top))

    # enable PMOS and WL_EN rail
    bar = enable_pmos.gates[0]
    enable_bar = enable_nmos.gates[0]
    left = max(enable_nmos.diffusion.right + well_gap,
               enable_bar.poly.right + rule["poly.2"] + (enable_pmos.diffusion.left - bar.poly.left))
    enable_pmos = placed_at(enable_pmos, up(left, grid))
    enable_rail = Box(enable_bar.metal.left, 0, enable_pmos.gates[0].metal.right, H)

    # second supply rail, inverter PMOS
    second_tap_x = up(enable_pmos.diffusion.right + rule["diff/tap.3"] + tap_width // 2, grid)
    second_rail = Box(second_tap_x - rail_width // 2, -via_end, second_tap_x + rail_width // 2, H + via_end)
    bar = inverter_pmos.gates[0]
    pad_right = bar.metal.left
    pad_left = pad_right - 2 * via_half - via_surround
    left = second_rail.right + rule["m1.2"] + (inverter_pmos.diffusion.left - pad_left)
    inverter_pmos = placed_at(inverter_pmos, up(left, grid))
    bar = inverter_pmos.gates[0]
    nand_pad = Box(bar.metal.left - 2 * via_half - via_surround, middle - via_half, bar.metal.left, middle + via_half)
    gate_via_x = bar.metal.left - via_half

    # inverter NMOS past the third rail, fingers joined by poly
    pmos_metal = strap_metal(inverter_pmos)
    rail_left = pmos_metal.right + rule["m1.2"]
    nmos_reach = strap_metal(inverter_nmos).left - inverter_nmos.diffusion.left
    left = max(inverter_pmos.diffusion.right + well_gap, rail_left + rail_width + rule["m1.2"] - nmos_reach)
    inverter_nmos = placed_at(inverter_nmos, up(left, grid))
    third_rail = Box(rail_left, -via_end, strap_metal(inverter_nmos).left - rule["m1.2"], H + via_end)
    bridges += [Box(inverter_pmos.diffusion.right, finger.bottom, inverter_nmos.diffusion.left, finger.top)
                for finger in inverter_pmos.fingers]

    # right edge clear of the array
    bar = inverter_nmos.gates[0]
    ground_reach = core.ground_via_x + core.via_half
    right = up(max(bar.metal.right + rule["m1.2"] + ground_reach,
                   bar.poly.right + rule["poly.2"] + core.pad_half_x,
                   bar.local.right + rule["li.3"] + core.li_long,
                   inverter_nmos.diffusion.right + rule["diff/tap.3"] + core.enclosure), grid)

    # PMOS sources to their rails
    supply_straps = []
    for pmos, rail in ((enable_pmos, second_rail), (inverter_pmos, third_rail)):
        for strap in (pmos.straps[0], pmos.straps[-1]):
            supply_straps.append(Box(strap.metal.right - contact, strap.metal.bottom, rail.left + contact,
                                     strap.metal.top))

    # edge vias at the free slots
    vias = []
    for part, x in ((row_pmos, slot_x(row_pmos)), (inverter_nmos, slot_x(inverter_nmos))):
        for strap in (part.straps[0], part.straps[-1]):
            vias.append(centred(x, centre_y(strap), 2 * via_half, 2 * via_half))
    vias.append(centred(slot_x(row_nmos), centre_y(row_nmos.straps[-1]), 2 * via_half, 2 * via_half))
    for y in (0, H):
        vias.append(centred(first_tap_x, y, 2 * via_half, 2 * via_half))
    vias += [centred(nand_via_x, middle, 2 * via_half, 2 * via_half),
             centred(gate_via_x, middle, 2 * via_half, 2 * via_half)]

    # second metal
    supply_right = slot_x(row_pmos) + via_end
    supply_edges = tuple(Box(first_rail.left, y - via_half, supply_right, y + via_half) for y in (0, H))
    nand_track = Box(slot_x(row_pmos) - via_end, middle - via_half, gate_via_x + via_end, middle + via_half)
    wordline = Box(slot_x(inverter_pmos) - via_end, middle - via_half, right, middle + via_half)
    ground_left = slot_x(row_nmos) - via_end
    ground_rails = tuple(Box(ground_left, y - via_half, right, y + via_half) for y in (0, H))

    # well taps under two rails
    well_taps = []
    for x in (first_tap_x, second_tap_x):
        well_taps.append((centred(x, middle, tap_width, tap_height), centred(x, middle, contact, contact),
                          Box(x - half, middle - li_long, x + half, middle + li_long),
                          centred(x, middle, contact, contact)))
    wells = (Box(0, row_pmos.well.bottom, row_pmos.well.right, row_pmos.well.top),
             Box(enable_pmos.well.left, enable_pmos.well.bottom, inverter_pmos.well.right, enable_pmos.well.top))

    # Copy the array edge cell's substrate tap at the top right corner, so that
    # the shapes coincide at the abutment.
    ground_tap = (centred(right, H, 2 * core.enclosure, tap_height), centred(right, H, contact, contact),
                  Box(right - core.li_long, H - half, right + core.li_long, H + half),
                  centred(right, H, contact, contact),
                  Box(right - ground_reach, H - via_end, right + ground_reach, H + via_end),
                  centred(right - core.ground_via_x, H, 2 * via_half, 2 * via_half))

    return Plan(height=H, width=right, row_pmos=row_pmos, row_nmos=row_nmos, enable_nmos=enable_nmos,
                enable_pmos=enable_pmos, inverter_pmos=inverter_pmos, inverter_nmos=inverter_nmos,
                supply_rails=(first_rail, second_rail, third_rail), supply_edges=supply_edges,
                supply_straps=tuple(supply_straps), well_taps=tuple(well_taps), wells=wells,
                bridges=tuple(bridges), stack_link=stack_link, nand_link=nand_link, enable_rail=enable_rail,
                nand_track=nand_track, nand_pad=nand_pad, wordline=wordline, ground_rails=ground_rails,
                vias=tuple(vias), ground_tap=ground_tap, outline=Box(0, 0, right, H))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("wl_driver", grid=kit.GRID, order=PORTS)
    for part in (p.row_pmos, p.row_nmos, p.enable_nmos, p.enable_pmos, p.inverter_pmos, p.inverter_nmos):
        part.paint(cell)
    for box in p.wells:
        cell.paint("nwell", box)
    for box in p.bridges:
        cell.paint("poly", box)

    # supply rails and well taps
    for box in p.supply_rails + p.supply_straps:
        cell.paint("first_metal", box)
    for tap, contact, local, local_contact in p.well_taps:
        cell.paint("ntap", tap)
        cell.paint("ntap_contact", contact)
        cell.paint("local_interconnect", local)
        cell.paint("local_contact", local_contact)

    # NAND stack node and output
    for box in p.stack_link:
        cell.paint("local_interconnect", box)
    for box in p.nand_link + (p.enable_rail, p.nand_pad):
        cell.paint("first_metal", box)

    # second metal and vias
    for box in p.supply_edges + p.ground_rails + (p.nand_track, p.wordline):
        cell.paint("second_metal", box)
    for box in p.vias:
        cell.paint("first_via", box)

    # substrate tap
    tap, contact, local, local_contact, metal, via = p.ground_tap
    cell.paint("ptap", tap)
    cell.paint("ptap_contact", contact)
    cell.paint("local_interconnect", local)
    cell.paint("local_contact", local_contact)
    cell.paint("first_metal", metal)
    cell.paint("first_via", via)

    # ports
    label = 70
    H, W, middle = p.height, p.width, p.height // 2
    row_bar = p.row_pmos.gates[0].metal
    cell.port("ROW", "first_metal", Box(row_bar.left, middle - label, row_bar.right, middle + label))
    rail = p.enable_rail
    cell.port("WL_EN", "first_metal", Box(rail.left, middle - label, rail.right, middle + label))
    cell.port("WL", "second_metal", Box(W - 2 * label, p.wordline.bottom, W, p.wordline.top))
    for box in p.supply_rails:
        cell.port("VDD", "first_metal", Box(box.left, middle - label, box.right, middle + label), use="power")
    for box in p.ground_rails:
        cell.port("VSS", "second_metal", Box(W - 4 * label, box.bottom, W - 2 * label, box.top), use="ground")
    cell.outline = p.outline
    return cell
