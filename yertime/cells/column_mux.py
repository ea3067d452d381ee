# ----------------------------------------------------------------------------
# column_mux.py : transmission-gate column select on the column pitch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells.precharge import frame, li_gates, mirrored, rail, stacked_via, tap_strip
from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.layout.device import up

PORTS = ("BL", "BLB", "SBL", "SBLB", "COL", "COL_B", "VDD", "VSS")


@dataclass(frozen=True)
class Plan:
    nfets:   tuple     # BL side, BLB side
    pfets:   tuple
    shapes:  tuple
    ports:   tuple
    outline: Box


def pass_device(kit, f, kind, width, length, end):
    """One finger from the bitline strap to the sense-line strap, the bitline
    strap on the bitline."""
    raw = li_gates(device.plan(kit, kind, width, length, "G", {"G": end}))
    left = raw.moved(f.bitline_x - raw.straps[0].x, 0)
    return left, mirrored(left, f.width // 2)


def plan(kit, sizes):
    rule = kit.RULES
    f = frame(kit, sizes)
    table = sizes["column_mux"]
    grid = f.grid
    W = f.width
    if table["nfet_length"] != table["pfet_length"]:
        raise LayoutError("column_mux: the NMOS and PMOS pass devices must share one length, "
                          "so that their sense-line straps line up")

    # NMOS at y = 0 with its bar below, PMOS above with its bar on top
    n_left, n_right = pass_device(kit, f, "nfet", table["nfet_width"], table["nfet_length"], "bottom")
    p_raw, _ = pass_device(kit, f, "pfet", table["pfet_width"], table["pfet_length"], "top")
    if n_left.straps[1].metal.right + rule["m1.2"] > W // 2 - f.pad_half:
        raise LayoutError("column_mux: the pass devices reach the middle of the column")

    # sense-line vias between the devices, clear of the strap contacts
    n_local_top = max(strap.local.top for strap in n_left.straps)
    sbl_y = n_local_top + grid + f.via_half
    sblb_y = sbl_y + 2 * f.via_half + rule["m2.2"]
    p_local_bottom = min(strap.local.bottom for strap in p_raw.straps)
    p_y = up(max(n_left.diffusion.top + rule["diff/tap.9"] + rule["diff/tap.8"],
                 sblb_y + f.via_half + grid - p_local_bottom), grid)
    p_left = p_raw.moved(0, p_y)
    p_right = mirrored(p_left, W // 2)
    well_bottom = p_left.diffusion.bottom - rule["diff/tap.8"]

    # COL below the NMOS bars, VSS and the p-tap below it
    n_bar = n_left.gates[0]
    col_shapes, col_y = stacked_via(f, W // 2, (n_bar.local.bottom + n_bar.local.top) // 2, below=True)
    vss_y = col_y - 2 * f.via_half - rule["m2.2"]
    p_tap_y = vss_y - (f.mcon_half + f.via_half + grid)
    bottom = min(p_tap_y - f.tap_half - f.edge_diffusion, p_tap_y - f.mcon_pad_y - f.edge_metal,
                 vss_y - f.via_half - f.edge_metal)
    bottom -= bottom % grid

    # COL_B above the PMOS bars, VDD and the n-tap above it
    p_bar = p_left.gates[0]
    col_b_shapes, col_b_y = stacked_via(f, W // 2, (p_bar.local.bottom + p_bar.local.top) // 2, below=False)
    vdd_y = col_b_y + 2 * f.via_half + rule["m2.2"]
    n_tap_y = vdd_y + (f.mcon_half + f.via_half + grid)
    n_tap_y = max(n_tap_y, up(p_left.diffusion.top + rule["diff/tap.3"] + f.tap_half, grid))
    vdd_y = n_tap_y - (f.mcon_half + f.via_half + grid)
    top = max(n_tap_y + f.tap_half + max(rule["diff/tap.10"], f.edge_diffusion),
              vdd_y + f.via_half + f.edge_metal, n_tap_y + f.mcon_pad_y + f.edge_metal)
    top = up(top, grid)

    shapes = []
    for placed in (n_left, n_right, p_left, p_right):
        shapes += placed.shapes
    shapes.append(("nwell", Box(0, well_bottom, W, top)))

    # gate bars joined across the column, each to its select line
    for bar, contact in ((n_bar, col_shapes), (p_bar, col_b_shapes)):
        shapes.append(("local_interconnect", Box(bar.local.left, bar.local.bottom, W - bar.local.left, bar.local.top)))
        shapes += contact
    col = rail(f, col_y, f.bitline_x, W - f.bitline_x)
    col_b = rail(f, col_b_y, f.bitline_x, W - f.bitline_x)
    shapes += [("second_metal", col), ("second_metal", col_b)]

    # taps and supply rails
    vss = rail(f, vss_y)
    vdd = rail(f, vdd_y)
    shapes += [("second_metal", vss), ("second_metal", vdd)]
    for tap, edge, y, via_below in (("ptap", f.edge_diffusion, p_tap_y, False), ("ntap", f.edge_tap, n_tap_y, True)):
        strip_shapes, _, _ = tap_strip(f, tap, edge, W - edge, y)
        shapes += strip_shapes
        for x in (f.supply_x, W - f.supply_x):
            shapes += stacked_via(f, x, y, below=via_below)[0]

    # bitlines from the top into the bitline straps, straps joined between
    # the devices, sense lines onto their tracks and down to the bottom edge
    jog_top = min(strap.metal.bottom for strap in n_left.straps) - rule["m1.2"]
    jog_bottom = jog_top - 2 * f.bitline_half
    bitlines, sense_stubs, tracks = [], [], []
    for n_fet, p_fet, track_y in ((n_left, p_left, sbl_y), (n_right, p_right, sblb_y)):
        bitline, sense = n_fet.straps[0], n_fet.straps[1]
        p_bitline, p_sense = p_fet.straps[0], p_fet.straps[1]
        line_x = bitline.x
        line = Box(line_x - f.bitline_half, p_bitline.metal.top, line_x + f.bitline_half, top)
        bitlines.append(line)
        shapes.append(("first_metal", line))
        shapes.append(("first_metal", Box(bitline.metal.left, bitline.metal.top,
                                          bitline.metal.right, p_bitline.metal.bottom)))
        shapes.append(("first_metal", Box(sense.metal.left, sense.metal.top, sense.metal.right, p_sense.metal.bottom)))
        shapes.append(("first_metal", Box(sense.metal.left, jog_bottom, sense.metal.right, sense.metal.bottom)))
        shapes.append(("first_metal", Box(min(line_x - f.bitline_half, sense.metal.left), jog_bottom,
                                          max(line_x + f.bitline_half, sense.metal.right), jog_top)))
        stub = Box(line_x - f.bitline_half, bottom, line_x + f.bitline_half, jog_bottom)
        sense_stubs.append(stub)
        shapes.append(("first_metal", stub))
        shapes.append(("first_via", Box(sense.x - f.via_half, track_y - f.via_half,
                                        sense.x + f.via_half, track_y + f.via_half)))
        track = rail(f, track_y, sense.x - f.via_half - f.via_end, W)
        tracks.append(track)
        shapes.append(("second_metal", track))

    dy = -bottom
    shapes = tuple((layer, box.moved(0, dy)) for layer, box in shapes)
    ports = (("BL", "first_metal", bitlines[0], "signal"),
             ("BLB", "first_metal", bitlines[1], "signal"),
             ("SBL", "second_metal", tracks[0], "signal"),
             ("SBLB", "second_metal", tracks[1], "signal"),
             ("COL", "second_metal", col, "signal"),
             ("COL_B", "second_metal", col_b, "signal"),
             ("VDD", "second_metal", vdd, "power"),
             ("VSS", "second_metal", vss, "ground"))
    ports = tuple((name, role, box.moved(0, dy), use) for name, role, box, use in ports)
    return Plan(nfets=(n_left.moved(0, dy), n_right.moved(0, dy)), pfets=(p_left.moved(0, dy), p_right.moved(0, dy)),
                shapes=shapes, ports=ports, outline=Box(0, 0, W, top - bottom))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("column_mux", grid=kit.GRID, order=PORTS)
    for layer, box in p.shapes:
        cell.paint(layer, box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    cell.outline = p.outline
    return cell
