# ----------------------------------------------------------------------------
# bitcell.py : 6T bitcell under logic rules
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, centred

PORTS = ("BL", "BLB", "WL", "VDD", "VSS")


def _up(value, step=10):
    return -(-value // step) * step


@dataclass(frozen=True)
class Plan:
    width: int
    height: int
    ndiff_left: int
    pdiff_left: int
    q_riser: int
    gate_contact: int
    q_node_ndiff: int
    q_node_pdiff: int
    pull_down_bottom: int
    access_bottom: int
    wordline_contact: int
    gate_contact_y: int
    ndiff_right: int
    contact: int
    half: int
    enclosure: int
    li_long: int
    pad_half_x: int
    pad_half_y: int
    metal_half: int
    metal_end: int
    via_half: int
    via_surround: int
    ground_via_x: int
    access_centre: int
    pull_down_centre: int
    narrow_centre: int
    pdiff_centre: int


def plan(kit, sizes):
    rule = kit.RULES
    bitcell = sizes["bitcell"]
    access_width, access_length = bitcell["access_width"], bitcell["access_length"]
    pull_down_width, pull_down_length = bitcell["pull_down_width"], bitcell["pull_down_length"]
    pull_up_width, pull_up_length = bitcell["pull_up_width"], bitcell["pull_up_length"]
    contact = rule["licon.1"]
    half = contact // 2
    gap = rule["licon.11"]
    pad_half_x = half + rule["licon.8a"]
    pad_half_y = half + rule["licon.8"]
    enclosure = half + rule["licon.5a"]
    via_half = rule["via.1a + 2 * via.4a"] // 2
    metal_end = half + rule["m1.5"]

    # y: VSS and VDD contacts on the lower edge, BL contact on the upper edge
    pull_down_bottom = half + gap
    q_node_ndiff = pull_down_bottom + pull_down_length + gap + half
    q_node_pdiff = pull_down_bottom + pull_up_length + gap + half
    access_bottom = q_node_ndiff + half + gap
    if access_width != pull_down_width:
        access_bottom = max(access_bottom, pull_down_bottom + pull_down_length + rule["poly.7"] + rule["poly.4"])
    height = max(access_bottom + access_length + gap + half,
                 q_node_pdiff + 2 * enclosure + rule["diff/tap.3"])
    while True:
        height = _up(height, 20)
        wordline_contact = max(access_bottom + access_length // 2, height // 2 + via_half + half)
        wordline_contact += -wordline_contact % 5
        poly_room = wordline_contact + pad_half_y + rule["poly.2"] // 2
        metal_room = wordline_contact + metal_end + rule["m1.2"] // 2
        if max(poly_room, metal_room) <= height:
            break
        height = max(poly_room, metal_room)

    # x: edge contacts, NMOS column, well gap, PMOS column, cross-couple risers
    ndiff_left = max(half + rule["licon.14"], enclosure + rule["diff/tap.3"])
    ndiff_right = ndiff_left + max(pull_down_width, access_width)
    pdiff_left = ndiff_right + rule["diff/tap.9"] + rule["diff/tap.8"]
    pdiff_right = pdiff_left + pull_up_width
    q_riser = pdiff_right + half + rule["licon.9 + psdm.5a"]

    # Move the riser clear of the wide pull-up gate when a long pull-up brings
    # that gate within poly spacing of the facing gate contact pad.
    gate_contact_y = 240
    pull_up_top = pull_down_bottom + pull_up_length
    if pull_up_top + rule["poly.2"] > height - gate_contact_y - pad_half_y:
        q_riser = max(q_riser, pdiff_right + rule["poly.8"] + rule["poly.2"] + pad_half_x)
    # risers: local interconnect spacing, and poly spacing of the two gate
    # contact pads where they overlap in y
    riser_spacing = 2 * half + rule["li.5"] + rule["li.3"]
    pad_gap_y = height - 2 * gate_contact_y - 2 * pad_half_y
    if pad_gap_y < rule["poly.2"]:
        riser_spacing = max(riser_spacing, 2 * pad_half_x + rule["poly.2"])
    gate_contact = q_riser + riser_spacing
    width = q_riser + gate_contact

    return Plan(
        width=width, height=height, ndiff_left=ndiff_left, pdiff_left=pdiff_left,
        q_riser=q_riser, gate_contact=gate_contact, q_node_ndiff=q_node_ndiff,
        q_node_pdiff=q_node_pdiff, pull_down_bottom=pull_down_bottom, access_bottom=access_bottom,
        wordline_contact=wordline_contact, gate_contact_y=gate_contact_y, ndiff_right=ndiff_right,
        contact=contact, half=half, enclosure=enclosure, li_long=half + rule["li.5"],
        pad_half_x=pad_half_x, pad_half_y=pad_half_y, metal_half=half + rule["met1.4"],
        metal_end=metal_end, via_half=via_half, via_surround=rule["via.5a"] - rule["via.4a"],
        ground_via_x=half + via_half + kit.GRID,
        access_centre=ndiff_right - access_width // 2,
        pull_down_centre=ndiff_right - pull_down_width // 2,
        narrow_centre=ndiff_right - min(access_width, pull_down_width) // 2,
        pdiff_centre=pdiff_left + pull_up_width // 2)


def outline(sizes, kit=None):
    if kit is None:
        from yertime.kits import sky130 as kit
    cell_plan = plan(kit, sizes)
    return Box(0, 0, cell_plan.width, cell_plan.height)


def area_um2(sizes, kit=None):
    box = outline(sizes, kit)
    return box.width * box.height / 1e6


def _left_half(kit, sizes, p):
    rule = kit.RULES
    bitcell = sizes["bitcell"]
    access_width, access_length = bitcell["access_width"], bitcell["access_length"]
    pull_down_width, pull_down_length = bitcell["pull_down_width"], bitcell["pull_down_length"]
    pull_up_width, pull_up_length = bitcell["pull_up_width"], bitcell["pull_up_length"]
    half, contact, enclosure, li_long = p.half, p.contact, p.enclosure, p.li_long
    pad_half_x, pad_half_y = p.pad_half_x, p.pad_half_y
    via_half, via_surround = p.via_half, p.via_surround
    H = p.height
    shapes = []

    def add(layer, box):
        shapes.append((layer, box))

    # Align both NMOS parts on the well side, so that the implant around
    # the NMOS column has no step facing the well tap.
    ndiff_x1 = p.ndiff_right
    access_x0 = ndiff_x1 - access_width
    pull_down_x0 = ndiff_x1 - pull_down_width
    pdiff_x0, pdiff_x1 = p.pdiff_left, p.pdiff_left + pull_up_width
    pull_up_top = p.pull_down_bottom + pull_up_length
    pull_down_top = p.pull_down_bottom + pull_down_length
    access_top = p.access_bottom + access_length

    # NMOS column
    lower_top = p.q_node_ndiff + enclosure
    upper_bottom = p.q_node_ndiff - enclosure
    if pull_down_width > access_width:
        lower_top = pull_down_top + rule["poly.7"]
    elif access_width > pull_down_width:
        upper_bottom = p.access_bottom - rule["poly.7"]
    add("ndiff", Box(pull_down_x0, -enclosure, ndiff_x1, lower_top))
    add("ndiff", Box(access_x0, upper_bottom, ndiff_x1, H + enclosure))
    add("ndiff_contact", centred(p.pull_down_centre, 0, contact, contact))
    add("ndiff_contact", centred(p.narrow_centre, p.q_node_ndiff, contact, contact))
    add("ndiff_contact", centred(p.access_centre, H, contact, contact))

    # substrate tap at the outer edge
    add("ptap", centred(0, 0, 2 * enclosure, contact + 2 * rule["licon.7"]))
    add("ptap_contact", centred(0, 0, contact, contact))

    # PMOS column and well tap
    add("pdiff", Box(pdiff_x0, -enclosure, pdiff_x1, p.q_node_pdiff + enclosure))
    add("pdiff_contact", centred(p.pdiff_centre, 0, contact, contact))
    add("pdiff_contact", centred(p.pdiff_centre, p.q_node_pdiff, contact, contact))
    add("ntap", Box(pdiff_x0, H - enclosure, pdiff_x1, H + enclosure))
    add("ntap_contact", centred(p.pdiff_centre, H, contact, contact))

    # inverter gate, gate on QB
    add("poly", Box(pull_down_x0 - rule["poly.8"], p.pull_down_bottom,
                    p.gate_contact + pad_half_x, pull_down_top))
    add("poly", Box(pdiff_x0 - rule["poly.8"], p.pull_down_bottom,
                    pdiff_x1 + rule["poly.8"], pull_up_top))
    add("poly", Box(p.gate_contact - pad_half_x, p.gate_contact_y - pad_half_y,
                    p.gate_contact + pad_half_x, p.gate_contact_y + pad_half_y))
    add("poly_contact", centred(p.gate_contact, p.gate_contact_y, contact, contact))

    # access gate, wordline
    add("poly", Box(-pad_half_x, p.access_bottom, ndiff_x1 + rule["poly.8"], access_top))
    add("poly", Box(-pad_half_x, p.wordline_contact - pad_half_y,
                    pad_half_x, p.wordline_contact + pad_half_y))
    add("poly_contact", centred(0, p.wordline_contact, contact, contact))

    # local interconnect
    local = "local_interconnect"
    add(local, Box(-li_long, -half, p.pull_down_centre + li_long, half))
    add(local, Box(p.access_centre - li_long, H - half, p.access_centre + li_long, H + half))
    add(local, Box(p.pdiff_centre - half, -li_long, p.pdiff_centre + half, li_long))
    add(local, Box(p.pdiff_centre - half, H - li_long, p.pdiff_centre + half, H + li_long))
    low, high = sorted((p.q_node_ndiff, p.q_node_pdiff))
    add(local, storage_strap(p))
    add(local, Box(p.pdiff_centre - half, low - half, p.pdiff_centre + half, high + half))
    add(local, Box(p.pdiff_centre - li_long, p.q_node_pdiff - half, p.pdiff_centre + li_long, p.q_node_pdiff + half))
    facing_contact_y = H - p.gate_contact_y
    add(local, Box(p.q_riser - half, p.q_node_ndiff - half, p.q_riser + half, facing_contact_y + half))
    add(local, Box(p.q_riser - li_long, facing_contact_y - half, p.q_riser + li_long, facing_contact_y + half))
    add(local, Box(p.q_riser - li_long, p.q_node_ndiff - half, p.q_riser + half, facing_contact_y + half))
    add(local, Box(-li_long, p.wordline_contact - half, li_long, p.wordline_contact + half))

    # Keep each via tile beside, not over, an mcon: Magic holds one contact
    # type per plane, so a stacked pair drops the lower connection.
    wordline_via_y = H // 2
    add("local_contact", centred(0, 0, contact, contact))
    add("first_via", centred(p.ground_via_x, 0, 2 * via_half, 2 * via_half))
    add("first_metal", Box(-p.ground_via_x - via_half, -via_half - via_surround,
                           p.ground_via_x + via_half, via_half + via_surround))

    # wordline contact stack
    add("local_contact", centred(0, p.wordline_contact, contact, contact))
    add("first_via", centred(0, wordline_via_y, 2 * via_half, 2 * via_half))
    add("first_metal", Box(-via_half, wordline_via_y - via_half - via_surround,
                           via_half, p.wordline_contact + p.metal_end))
    add("local_contact", centred(p.access_centre, H, contact, contact))
    add("local_contact", centred(p.pdiff_centre, 0, contact, contact))
    add("local_contact", centred(p.pdiff_centre, H, contact, contact))
    return shapes


def storage_strap(p):
    # local interconnect of Q from the NMOS contact to the riser
    return Box(p.narrow_centre - p.li_long, p.q_node_ndiff - p.half, p.q_riser + p.half, p.q_node_ndiff + p.half)


def rotated(box, p):
    return Box(p.width - box.right, p.height - box.top, p.width - box.left, p.height - box.bottom)


def layout(kit, sizes):
    p = plan(kit, sizes)
    W, H = p.width, p.height
    cell = Cell("bitcell", grid=kit.GRID, order=PORTS)
    rule = kit.RULES

    shapes = _left_half(kit, sizes, p)
    for layer, box in shapes:
        cell.paint(layer, box)
    for layer, box in shapes:
        cell.paint(layer, rotated(box, p))

    # nwell over both PMOS columns and their taps
    well_left = p.pdiff_left - rule["diff/tap.8"]
    cell.paint("nwell", Box(well_left, -p.enclosure - rule["diff/tap.10"],
                            W - well_left, H + p.enclosure + rule["diff/tap.10"]))

    # vertical first metal: bitlines and supply
    bitline = Box(p.access_centre - p.metal_half, -p.metal_end, p.access_centre + p.metal_half, H + p.metal_end)
    supply = Box(p.pdiff_centre - p.metal_half, -p.metal_end, p.pdiff_centre + p.metal_half, H + p.metal_end)
    for box in (bitline, supply):
        cell.paint("first_metal", box)
        cell.paint("first_metal", Box(W - box.right, box.bottom, W - box.left, box.top))

    # horizontal second metal: wordline and ground
    via_half = p.via_half
    ends = p.ground_via_x + via_half
    wordline = Box(-via_half - p.via_surround, H // 2 - via_half, W + via_half + p.via_surround, H // 2 + via_half)
    ground_low = Box(-ends, -via_half, W + ends, via_half)
    ground_high = Box(-ends, H - via_half, W + ends, H + via_half)
    for box in (wordline, ground_low, ground_high):
        cell.paint("second_metal", box)

    # ports, and the storage nodes for probes
    label = 70
    cell.port("BL", "first_metal", Box(bitline.left, H // 2 - label, bitline.right, H // 2 + label))
    cell.port("BLB", "first_metal", Box(W - bitline.right, H // 2 - label, W - bitline.left, H // 2 + label))
    cell.port("WL", "second_metal", Box(W // 2 - label, wordline.bottom, W // 2 + label, wordline.top))
    cell.port("VDD", "first_metal", Box(supply.left, H // 2 - label, supply.right, H // 2 + label), use="power")
    cell.port("VDD", "first_metal", Box(W - supply.right, H // 2 - label, W - supply.left, H // 2 + label),
              use="power")
    cell.port("VSS", "second_metal", Box(W // 2 - label, ground_low.bottom, W // 2 + label, ground_low.top),
              use="ground")
    cell.port("VSS", "second_metal", Box(W // 2 - label, ground_high.bottom, W // 2 + label, ground_high.top),
              use="ground")
    strap = storage_strap(p)
    cell.label("Q", "local_interconnect", strap)
    cell.label("QB", "local_interconnect", rotated(strap, p))
    cell.outline = Box(0, 0, W, H)
    return cell
