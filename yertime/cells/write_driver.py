# ----------------------------------------------------------------------------
# write_driver.py : data and enable into one sense-line pull-down
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells.precharge import frame, li_gates, local_contact, mirrored, rail, stacked_via, tap_strip
from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.layout.device import up

PORTS = ("SBL", "SBLB", "DIN", "WE", "VDD", "VSS")

# enable finger at the sense-line end, data finger at the ground end
ORDER = "WD"
ENDS  = {"W": "top", "D": "bottom"}


@dataclass(frozen=True)
class Plan:
    pull_downs: tuple     # SBL side (gate din_b), SBLB side (gate din)
    nfet:       device.Device
    pfet:       device.Device
    shapes:     tuple
    ports:      tuple
    outline:    Box


def plan(kit, sizes):
    rule = kit.RULES
    f = frame(kit, sizes)
    table = sizes["write_driver"]
    grid = f.grid
    W = f.width

    # pull-downs: SBL, we, middle, data, VSS; the sense-line strap on the line
    raw = li_gates(device.plan(kit, "nfet", table["pull_down_width"], table["pull_down_length"], ORDER, ENDS))
    left = raw.moved(f.bitline_x - raw.straps[0].x, 0)
    right = mirrored(left, W // 2)
    ground_x = left.straps[2].x
    if left.diffusion.right + rule["diff/tap.3"] > right.diffusion.left:
        raise LayoutError("write_driver: the two pull-downs overlap in the middle of the column")
    enable_left, data_left = left.gate("W", "top"), left.gate("D", "bottom")
    data_right = right.gate("D", "bottom")

    # inverter NMOS below the SBL pull-down: VSS strap under its VSS strap
    n_raw = li_gates(device.plan(kit, "nfet", table["inverter_nfet_width"], table["inverter_nfet_length"], "I",
                                 {"I": "bottom"}))
    n_top = min(data_left.poly.bottom - rule["poly.2"] - rule["poly.8"],
                left.diffusion.bottom - rule["diff/tap.3"],
                data_left.local.bottom - rule["li.3"] - (max(s.local.top for s in n_raw.straps) - n_raw.diffusion.top))
    n_top -= n_top % grid
    nfet = n_raw.moved(ground_x - n_raw.straps[0].x, n_top - n_raw.diffusion.top)

    # inverter PMOS below, fingers in line, gate bars meeting between them
    p_raw = li_gates(device.plan(kit, "pfet", table["inverter_pfet_width"], table["inverter_pfet_length"], "I",
                                 {"I": "top"}))
    n_bar, p_raw_bar = nfet.gates[0], p_raw.gates[0]
    near_n = nfet.diffusion.bottom - (n_bar.local.bottom + n_bar.local.top) // 2
    near_p = (p_raw_bar.local.bottom + p_raw_bar.local.top) // 2 - p_raw.diffusion.top
    gap = max(rule["diff/tap.9"] + rule["diff/tap.8"], near_n + near_p)
    p_top = nfet.diffusion.bottom - gap
    pfet = p_raw.moved(ground_x - p_raw.straps[0].x, p_top - p_raw.diffusion.top)
    p_bar = pfet.gates[0]
    gate_join = Box(min(n_bar.poly.left, p_bar.poly.left), p_bar.poly.bottom,
                    max(n_bar.poly.right, p_bar.poly.right), n_bar.poly.top)
    gate_y = (n_bar.local.bottom + n_bar.local.top) // 2
    local_join = Box(min(n_bar.local.left, p_bar.local.left), p_bar.local.bottom,
                     max(n_bar.local.right, p_bar.local.right), n_bar.local.top)

    # din from the gates up to the data bar of the SBLB pull-down
    output_metal = Box(nfet.straps[1].metal.left, pfet.straps[1].metal.top,
                       nfet.straps[1].metal.right, nfet.straps[1].metal.bottom)
    din_x = up(max(W // 2, output_metal.right + rule["m1.2"] + f.mcon_pad_x), grid)
    data_y = (data_right.local.bottom + data_right.local.top) // 2
    data_x = (data_right.local.left + data_right.local.right) // 2

    # n-tap and VDD below the PMOS, well above it clear of the inverter NMOS
    n_tap_y = pfet.diffusion.bottom - rule["diff/tap.3"] - f.tap_half
    n_tap_y -= n_tap_y % grid
    vdd_y = n_tap_y - (f.mcon_half + f.via_half + grid)
    well_top = pfet.diffusion.top + rule["diff/tap.8"]
    if nfet.diffusion.bottom - well_top < rule["diff/tap.9"]:
        raise LayoutError("write_driver: the inverter NMOS lies in the PMOS well")
    well_bottom = n_tap_y - f.tap_half - rule["diff/tap.10"]
    bottom = min(well_bottom - f.edge_well, vdd_y - f.pad_half - f.via_end - f.edge_metal)
    bottom -= bottom % grid

    # we above the pull-downs, VSS and the p-tap above it
    enable_y = (enable_left.local.bottom + enable_left.local.top) // 2
    we_shapes, we_y = stacked_via(f, W // 2, enable_y, below=False)
    vss_y = we_y + 2 * f.via_half + rule["m2.2"]
    p_tap_y = vss_y - (f.mcon_half + f.via_half + grid)
    p_tap_y = max(p_tap_y, up(enable_y + f.half + rule["licon.9 + psdm.5a"] + f.tap_half, grid),
                  up(enable_left.local.top + rule["li.3"] + f.half, grid))
    vss_y = p_tap_y + f.mcon_half + f.via_half + grid
    top = up(max(p_tap_y + f.tap_half + f.edge_diffusion, vss_y + f.pad_half + f.via_end + f.edge_metal,
                 vss_y + f.via_half + f.edge_metal), grid)

    shapes = []
    for placed in (left, right, nfet, pfet):
        shapes += placed.shapes
    shapes.append(("nwell", Box(0, well_bottom, W, well_top)))

    # sense lines through the cell on the sense-line straps
    lines = []
    for x in (f.bitline_x, W - f.bitline_x):
        line = Box(x - f.bitline_half, bottom, x + f.bitline_half, top)
        lines.append(line)
        shapes.append(("first_metal", line))

    # we: enable bars joined across the column
    shapes.append(("local_interconnect", Box(enable_left.local.left, enable_left.local.bottom,
                                             W - enable_left.local.left, enable_left.local.top)))
    shapes += we_shapes
    we = rail(f, we_y)
    shapes.append(("second_metal", we))

    # VSS: pull-down and inverter straps up to the p-tap
    vss = rail(f, vss_y)
    shapes.append(("second_metal", vss))
    strip, _, _ = tap_strip(f, "ptap", f.edge_diffusion, W - f.edge_diffusion, p_tap_y)
    shapes += strip
    for placed in (left, right):
        strap = placed.straps[2]
        shapes += stacked_via(f, strap.x, p_tap_y, below=False)[0]
        shapes.append(("first_metal", Box(strap.metal.left, strap.metal.top, strap.metal.right, p_tap_y)))
    ground = nfet.straps[0]
    shapes.append(("first_metal", Box(ground.metal.left, ground.metal.top, ground.metal.right,
                                      left.straps[2].metal.bottom)))

    # din_b on local interconnect from the inverter output to the SBL data bar
    output = nfet.straps[1]
    shapes.append(("local_interconnect", Box(output.local.left, output.local.top, output.local.right,
                                             data_left.local.top)))
    shapes.append(("local_interconnect", Box(data_left.local.left, data_left.local.bottom,
                                             output.local.right, data_left.local.top)))
    shapes.append(("first_metal", output_metal))

    # din: inverter gates, and up to the SBLB data bar
    shapes += [("poly", gate_join), ("local_interconnect", local_join)]
    shapes.append(("local_interconnect", Box(local_join.left, gate_y - f.half,
                                             din_x + f.half + f.local_end, gate_y + f.half)))
    shapes += local_contact(f, din_x, gate_y)
    shapes += local_contact(f, data_x, data_y)
    din_line = Box(din_x - f.mcon_pad_x, gate_y, din_x + f.mcon_pad_x, data_y + f.mcon_pad_x)
    shapes.append(("first_metal", din_line))
    shapes.append(("first_metal", Box(din_x - f.mcon_pad_x, data_y - f.mcon_pad_x,
                                      data_x + f.mcon_pad_x, data_y + f.mcon_pad_x)))

    # n-tap and VDD
    vdd = rail(f, vdd_y)
    shapes.append(("second_metal", vdd))
    strip, _, _ = tap_strip(f, "ntap", f.edge_tap, W - f.edge_tap, n_tap_y)
    shapes += strip
    supply = pfet.straps[0]
    shapes += stacked_via(f, supply.x, n_tap_y, below=True)[0]
    shapes.append(("first_metal", Box(supply.metal.left, n_tap_y, supply.metal.right, supply.metal.bottom)))

    dy = -bottom
    shapes = tuple((layer, box.moved(0, dy)) for layer, box in shapes)
    ports = (("SBL", "first_metal", lines[0], "signal"),
             ("SBLB", "first_metal", lines[1], "signal"),
             ("DIN", "first_metal", din_line, "signal"),
             ("WE", "second_metal", we, "signal"),
             ("VDD", "second_metal", vdd, "power"),
             ("VSS", "second_metal", vss, "ground"))
    ports = tuple((name, role, box.moved(0, dy), use) for name, role, box, use in ports)
    return Plan(pull_downs=(left.moved(0, dy), right.moved(0, dy)), nfet=nfet.moved(0, dy),
                pfet=pfet.moved(0, dy), shapes=shapes, ports=ports, outline=Box(0, 0, W, top - bottom))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("write_driver", grid=kit.GRID, order=PORTS)
    for layer, box in p.shapes:
        cell.paint(layer, box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    cell.outline = p.outline
    return cell
