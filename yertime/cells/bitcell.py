# ----------------------------------------------------------------------------
# bitcell.py : 6T bitcell under logic rules
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, centred

CONTACT = 170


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


def plan(kit, sizes):
    rule = kit.RULES
    bitcell = sizes["bitcell"]
    access_width, access_length = bitcell["access_width"], bitcell["access_length"]
    pull_down_width, pull_down_length = bitcell["pull_down_width"], bitcell["pull_down_length"]
    pull_up_width, pull_up_length = bitcell["pull_up_width"], bitcell["pull_up_length"]
    half = CONTACT // 2
    gap = rule["licon.11"]
    pad_half_x = half + rule["licon.8a"]
    pad_half_y = half + rule["licon.8"]

    # y: VSS and VDD contacts on the lower edge, BL contact on the upper edge
    pull_down_bottom = half + gap
    q_node_ndiff = pull_down_bottom + pull_down_length + gap + half
    q_node_pdiff = pull_down_bottom + pull_up_length + gap + half
    access_bottom = q_node_ndiff + half + gap
    if access_width != pull_down_width:
        access_bottom = max(access_bottom, pull_down_bottom + pull_down_length + rule["poly.7"] + rule["poly.4"])
    via_half = rule["via.1a + 2 * via.4a"] // 2
    metal_end = half + rule["m1.5"]
    height = max(access_bottom + access_length + gap + half,
                 q_node_pdiff + 2 * (half + rule["licon.5a"]) + rule["diff/tap.3"])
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
    ndiff_left = max(half + rule["licon.14"], half + rule["licon.5a"] + rule["diff/tap.3"])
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

    return Plan(width, height, ndiff_left, pdiff_left, q_riser, gate_contact, q_node_ndiff,
                q_node_pdiff, pull_down_bottom, access_bottom, wordline_contact, gate_contact_y,
                ndiff_right)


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
    half = CONTACT // 2
    enclosure = half + rule["licon.5a"]
    li_long = half + rule["li.5"]
    pad_half_x = half + rule["licon.8a"]
    pad_half_y = half + rule["licon.8"]
    H = p.height
    shapes = []

    def add(layer, box):
        shapes.append((layer, box))

    # Align both NMOS parts on the well side, so that the implant around
    # the NMOS column has no step facing the well tap.
    ndiff_x1 = p.ndiff_right
    access_x0 = ndiff_x1 - access_width
    pull_down_x0 = ndiff_x1 - pull_down_width
    access_centre = ndiff_x1 - access_width // 2
    pull_down_centre = ndiff_x1 - pull_down_width // 2
    narrow_centre = ndiff_x1 - min(access_width, pull_down_width) // 2
    pdiff_x0, pdiff_x1 = p.pdiff_left, p.pdiff_left + pull_up_width
    pdiff_centre = (pdiff_x0 + pdiff_x1) // 2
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
    add("ndc", centred(pull_down_centre, 0, CONTACT, CONTACT))
    add("ndc", centred(narrow_centre, p.q_node_ndiff, CONTACT, CONTACT))
    add("ndc", centred(access_centre, H, CONTACT, CONTACT))

    # substrate tap at the outer edge
    add("psubdiff", centred(0, 0, 2 * enclosure, CONTACT + 2 * rule["licon.7"]))
    add("psc", centred(0, 0, CONTACT, CONTACT))

    # PMOS column and well tap
    add("pdiff", Box(pdiff_x0, -enclosure, pdiff_x1, p.q_node_pdiff + enclosure))
    add("pdc", centred(pdiff_centre, 0, CONTACT, CONTACT))
    add("pdc", centred(pdiff_centre, p.q_node_pdiff, CONTACT, CONTACT))
    add("nsubdiff", Box(pdiff_x0, H - enclosure, pdiff_x1, H + enclosure))
    add("nsc", centred(pdiff_centre, H, CONTACT, CONTACT))

    # inverter gate, gate on QB
    add("poly", Box(pull_down_x0 - rule["poly.8"], p.pull_down_bottom,
                    p.gate_contact + pad_half_x, pull_down_top))
    add("poly", Box(pdiff_x0 - rule["poly.8"], p.pull_down_bottom,
                    pdiff_x1 + rule["poly.8"], pull_up_top))
    add("poly", Box(p.gate_contact - pad_half_x, p.gate_contact_y - pad_half_y,
                    p.gate_contact + pad_half_x, p.gate_contact_y + pad_half_y))
    add("pc", centred(p.gate_contact, p.gate_contact_y, CONTACT, CONTACT))

    # access gate, wordline
    add("poly", Box(-pad_half_x, p.access_bottom, ndiff_x1 + rule["poly.8"], access_top))
    add("poly", Box(-pad_half_x, p.wordline_contact - pad_half_y,
                    pad_half_x, p.wordline_contact + pad_half_y))
    add("pc", centred(0, p.wordline_contact, CONTACT, CONTACT))

    # local interconnect
    add("locali", Box(-li_long, -half, pull_down_centre + li_long, half))
    add("locali", Box(access_centre - li_long, H - half, access_centre + li_long, H + half))
    add("locali", Box(pdiff_centre - half, -li_long, pdiff_centre + half, li_long))
    add("locali", Box(pdiff_centre - half, H - li_long, pdiff_centre + half, H + li_long))
    low, high = sorted((p.q_node_ndiff, p.q_node_pdiff))
    add("locali", Box(narrow_centre - li_long, p.q_node_ndiff - half, p.q_riser + half, p.q_node_ndiff + half))
    add("locali", Box(pdiff_centre - half, low - half, pdiff_centre + half, high + half))
    add("locali", Box(pdiff_centre - li_long, p.q_node_pdiff - half, pdiff_centre + li_long, p.q_node_pdiff + half))
    facing_contact_y = H - p.gate_contact_y
    add("locali", Box(p.q_riser - half, p.q_node_ndiff - half, p.q_riser + half, facing_contact_y + half))
    add("locali", Box(p.q_riser - li_long, facing_contact_y - half, p.q_riser + li_long, facing_contact_y + half))
    add("locali", Box(p.q_riser - li_long, p.q_node_ndiff - half, p.q_riser + half, facing_contact_y + half))
    add("locali", Box(-li_long, p.wordline_contact - half, li_long, p.wordline_contact + half))

    # metal1 and vias
    metal_half = half + rule["met1.4"]
    metal_end = half + rule["m1.5"]
    via_half = rule["via.1a + 2 * via.4a"] // 2
    via_surround = rule["via.5a"] - rule["via.4a"]
    wordline_via_y = H // 2

    # Keep each via tile beside, not over, an mcon: Magic holds one contact
    # type per plane, so a stacked pair drops the lower connection.
    ground_via_x = half + via_half + 5
    add("mcon", centred(0, 0, CONTACT, CONTACT))
    add("via", centred(ground_via_x, 0, 2 * via_half, 2 * via_half))
    add("metal1", Box(-ground_via_x - via_half, -via_half - via_surround,
                      ground_via_x + via_half, via_half + via_surround))

    # wordline contact stack
    add("mcon", centred(0, p.wordline_contact, CONTACT, CONTACT))
    add("via", centred(0, wordline_via_y, 2 * via_half, 2 * via_half))
    add("metal1", Box(-via_half, wordline_via_y - via_half - via_surround,
                      via_half, p.wordline_contact + metal_end))
    add("mcon", centred(access_centre, H, CONTACT, CONTACT))
    add("mcon", centred(pdiff_centre, 0, CONTACT, CONTACT))
    add("mcon", centred(pdiff_centre, H, CONTACT, CONTACT))
    return shapes


def layout(kit, sizes):
    p = plan(kit, sizes)
    bitcell = sizes["bitcell"]
    W, H = p.width, p.height
    cell = Cell("bitcell", grid=kit.GRID)
    rule = kit.RULES
    half = CONTACT // 2
    metal_half = half + rule["met1.4"]
    metal_end = half + rule["m1.5"]

    shapes = _left_half(kit, sizes, p)
    for layer, box in shapes:
        cell.paint(layer, box)
    for layer, box in shapes:
        cell.paint(layer, Box(W - box.right, H - box.top, W - box.left, H - box.bottom))

    # nwell over both PMOS columns and their taps
    enclosure = half + rule["licon.5a"]
    well_left = p.pdiff_left - rule["diff/tap.8"]
    cell.paint("nwell", Box(well_left, -enclosure - rule["diff/tap.10"],
                            W - well_left, H + enclosure + rule["diff/tap.10"]))

    # vertical metal1: bitlines and supply
    access_centre = p.ndiff_right - bitcell["access_width"] // 2
    pdiff_centre = p.pdiff_left + bitcell["pull_up_width"] // 2
    bitline = Box(access_centre - metal_half, -metal_end, access_centre + metal_half, H + metal_end)
    supply = Box(pdiff_centre - metal_half, -metal_end, pdiff_centre + metal_half, H + metal_end)
    for box in (bitline, supply):
        cell.paint("metal1", box)
        cell.paint("metal1", Box(W - box.right, box.bottom, W - box.left, box.top))

    # horizontal metal2: wordline and ground
    via_half = rule["via.1a + 2 * via.4a"] // 2
    ground_via_x = half + via_half + 5
    ends = ground_via_x + via_half
    via_surround = rule["via.5a"] - rule["via.4a"]
    wordline = Box(-via_half - via_surround, H // 2 - via_half, W + via_half + via_surround, H // 2 + via_half)
    ground_low = Box(-ends, -via_half, W + ends, via_half)
    ground_high = Box(-ends, H - via_half, W + ends, H + via_half)
    for box in (wordline, ground_low, ground_high):
        cell.paint("metal2", box)

    cell.port("BL", "metal1", Box(bitline.left, H // 2 - 70, bitline.right, H // 2 + 70))
    cell.port("BLB", "metal1", Box(W - bitline.right, H // 2 - 70, W - bitline.left, H // 2 + 70))
    cell.port("WL", "metal2", Box(W // 2 - 70, wordline.bottom, W // 2 + 70, wordline.top))
    cell.port("VDD", "metal1", Box(supply.left, H // 2 - 70, supply.right, H // 2 + 70), use="power")
    cell.port("VDD", "metal1", Box(W - supply.right, H // 2 - 70, W - supply.left, H // 2 + 70), use="power")
    cell.port("VSS", "metal2", Box(W // 2 - 70, ground_low.bottom, W // 2 + 70, ground_low.top), use="ground")
    cell.port("VSS", "metal2", Box(W // 2 - 70, ground_high.bottom, W // 2 + 70, ground_high.top), use="ground")
    cell.outline = Box(0, 0, W, H)
    return cell
