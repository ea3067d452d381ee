# ----------------------------------------------------------------------------
# precharge.py : bitline precharge and equaliser on the column pitch
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields, is_dataclass, replace

from yertime.cells import bitcell
from yertime.layout import Box, Cell, LayoutError, centred
from yertime.layout import device
from yertime.layout.device import up

PORTS = ("BL", "BLB", "PRE_B", "VDD")


# ----------------------------------------------------------------------------
# Column frame, shared by the column cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    width:          int
    bitline_x:      int     # BL; BLB lies at width - bitline_x
    bitline_half:   int
    supply_x:       int     # left VDD line of the bitcell
    well_left:      int     # n-well band of the bitcell
    well_right:     int
    clear_well:     int     # own n-well below a core edge, outside the band
    contact:        int
    half:           int
    mcon_half:      int
    via_half:       int
    via_end:        int     # first metal beyond the via tile, one direction
    pad_half:       int     # first metal pad around a via tile
    mcon_pad_x:     int     # first metal around a local contact, two directions
    mcon_pad_y:     int
    tap_half:       int     # tap strip around its contact row
    tap_end:        int     # tap beyond its outer contact
    local_end:      int     # local interconnect beyond a contact, one direction
    edge_diffusion: int     # half the diffusion spacing
    edge_tap:       int     # n-tap inside a well that ends at the cell side
    edge_metal:     int     # half the first and second metal spacing
    edge_well:      int     # half the n-well spacing
    grid:           int


def frame(kit, sizes):
    """Pitch, bitline and well band of the column, read from the bitcell plan."""
    rule = kit.RULES
    core = bitcell.plan(kit, sizes)
    well_left = core.pdiff_left - rule["diff/tap.8"]
    tap_reach = (core.contact + 2 * rule["licon.7"]) // 2
    clear_well = max(core.enclosure + rule["diff/tap.9"], tap_reach + rule["diff/tap.11"])
    via_half = rule["via.1a + 2 * via.4a"] // 2
    return Frame(
        width=core.width, bitline_x=core.access_centre, bitline_half=core.metal_half,
        supply_x=core.pdiff_centre, well_left=well_left, well_right=core.width - well_left,
        clear_well=clear_well,
        contact=core.contact, half=core.half, mcon_half=rule["mcon.1"] // 2, via_half=via_half,
        via_end=rule["via.5a"] - rule["via.4a"], pad_half=via_half,
        mcon_pad_x=rule["mcon.1"] // 2 + rule["met1.4"], mcon_pad_y=rule["mcon.1"] // 2 + rule["m1.5"],
        tap_half=core.half + rule["licon.5a"], tap_end=rule["licon.7"], local_end=rule["li.5"],
        edge_diffusion=rule["diff/tap.3"] // 2,
        edge_tap=max(rule["diff/tap.3"] // 2, rule["diff/tap.10"]), edge_metal=max(rule["m1.2"], rule["m2.2"]) // 2,
        edge_well=rule["nwell.2a"] // 2, grid=kit.GRID)


def li_gates(placed):
    """Drop the first metal of every gate bar, which would cross the vertical
    bitlines, and keep the local-interconnect bars."""
    dropped = []
    for bar in placed.gates:
        dropped.append(("first_metal", bar.metal))
        dropped += [("local_contact", box) for layer, box in placed.shapes
                    if layer == "local_contact" and inside(box, bar.metal)]
    shapes = tuple(shape for shape in placed.shapes if shape not in dropped)
    gates = tuple(replace(bar, metal=None) for bar in placed.gates)
    return replace(placed, shapes=shapes, gates=gates)


def inside(box, other):
    return (other.left <= box.left and box.right <= other.right
            and other.bottom <= box.bottom and box.top <= other.top)


def mirrored(value, axis):
    """Mirror every box of a plan, held in fields and tuples, about x = axis."""
    if isinstance(value, Box):
        return value.mirror_x(axis)
    if isinstance(value, tuple):
        return tuple(mirrored(item, axis) for item in value)
    if is_dataclass(value):
        return replace(value, **{item.name: mirrored(getattr(value, item.name), axis) for item in fields(value)})
    return value


def tap_strip(f, tap, left, right, centre):
    """Tap, contacts and local interconnect of a horizontal strip."""
    contact_role = f"{tap}_contact"
    strip = Box(left, centre - f.tap_half, right, centre + f.tap_half)
    xs = device.row(left + f.tap_end, right - f.tap_end, f.contact, f.contact, f.grid)
    if not xs:
        raise LayoutError(f"tap strip {left} to {right} nm holds no contact")
    local = Box(xs[0] - f.half - f.local_end, centre - f.half, xs[-1] + f.half + f.local_end, centre + f.half)
    shapes = [(tap, strip)] + [(contact_role, centred(x, centre, f.contact, f.contact)) for x in xs]
    shapes.append(("local_interconnect", local))
    return shapes, strip, local


def local_contact(f, x, y):
    """Local contact with its first metal pad."""
    return [("local_contact", centred(x, y, 2 * f.mcon_half, 2 * f.mcon_half)),
            ("first_metal", Box(x - f.mcon_pad_x, y - f.mcon_pad_y, x + f.mcon_pad_x, y + f.mcon_pad_y))]


def stacked_via(f, x, y, below):
    """Local contact at (x, y) and a via tile beside it, above or below, on one
    first metal pad; returns the shapes and the via centre."""
    step = f.mcon_half + f.via_half + f.grid
    via_y = y - step if below else y + step
    low, high = sorted((y, via_y))
    low_end = f.pad_half + f.via_end if below else f.mcon_pad_y
    high_end = f.mcon_pad_y if below else f.pad_half + f.via_end
    shapes = [("local_contact", centred(x, y, 2 * f.mcon_half, 2 * f.mcon_half)),
              ("first_via", centred(x, via_y, 2 * f.via_half, 2 * f.via_half)),
              ("first_metal", Box(x - f.pad_half, low - low_end, x + f.pad_half, high + high_end))]
    return shapes, via_y


def via_pad(f, x, y):
    """Via tile with its first metal pad, on a first metal line."""
    return [("first_via", centred(x, y, 2 * f.via_half, 2 * f.via_half)),
            ("first_metal", Box(x - f.pad_half, y - f.pad_half - f.via_end, x + f.pad_half, y + f.pad_half + f.via_end))]


def rail(f, y, left=0, right=None):
    """Second metal line as tall as a via tile."""
    return Box(left, y - f.via_half, f.width if right is None else right, y + f.via_half)


# ----------------------------------------------------------------------------
# Precharge plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    device:  device.Device
    shapes:  tuple
    ports:   tuple
    outline: Box


def plan(kit, sizes):
    rule = kit.RULES
    f = frame(kit, sizes)
    table = sizes["precharge"]
    grid = f.grid
    W = f.width

    # Three fingers on one diffusion: VDD, BL, BLB, VDD, so that the middle
    # finger equalises the pair.
    raw = li_gates(device.plan(kit, "pfet", table["finger_width"], table["finger_length"], "GGG",
                               {"G": "bottom"}))
    strap_x = [strap.x for strap in raw.straps]
    shift_x = W // 2 - (strap_x[1] + strap_x[2]) // 2
    shift_x -= shift_x % grid
    pfet = raw.moved(shift_x, 0)
    straps = pfet.straps
    gate = pfet.gates[0]
    if straps[0].metal.left - (f.bitline_x + f.bitline_half) < rule["m1.2"]:
        raise LayoutError("precharge: the device reaches the bitline")

    # y from the device: n-tap above, bitline jogs and the gate contact below
    metal_top = max(strap.metal.top for strap in straps)
    metal_bottom = min(strap.metal.bottom for strap in straps)
    local_top = max(strap.local.top for strap in straps)
    tap_y = up(max(pfet.diffusion.top + rule["diff/tap.3"] + f.tap_half,
                   metal_top + rule["m1.2"] + f.mcon_pad_y,
                   local_top + rule["li.3"] + f.half), grid)
    well_top = tap_y + f.tap_half + rule["diff/tap.10"]
    top = well_top + f.clear_well

    jog_top = metal_bottom - rule["m1.2"]
    jog_bottom = jog_top - 2 * f.bitline_half
    contact_y = jog_bottom - rule["m1.2"] - f.mcon_pad_y
    contact_y -= contact_y % grid
    gate_shapes, pre_y = stacked_via(f, W // 2, contact_y, below=True)
    bottom = min(pre_y - f.via_half - f.edge_metal, pre_y - f.pad_half - f.via_end - f.edge_metal,
                 pfet.well.bottom, gate.poly.bottom - rule["poly.2"] // 2)
    bottom -= bottom % grid

    shapes = list(pfet.shapes)

    # n-well over the cell, and up to the edge in the core's well band
    shapes.append(("nwell", Box(0, bottom, W, well_top)))
    shapes.append(("nwell", Box(f.well_left, well_top, f.well_right, top)))

    # n-tap, and VDD from the bitcell's supply lines to the outer straps
    tap, _, tap_local = tap_strip(f, "ntap", f.edge_tap, W - f.edge_tap, tap_y)
    shapes += tap
    supply_lines = []
    for x, strap in ((f.supply_x, straps[0]), (W - f.supply_x, straps[3])):
        line = Box(x - f.bitline_half, tap_y - f.mcon_pad_y, x + f.bitline_half, top)
        supply_lines.append(line)
        shapes += local_contact(f, x, tap_y)
        shapes.append(("first_metal", line))
        shapes.append(("first_metal", Box(min(line.left, strap.metal.left), tap_y - f.mcon_pad_y,
                                          max(line.right, strap.metal.right), tap_y + f.mcon_pad_y)))
        shapes.append(("first_metal", Box(strap.metal.left, strap.metal.top, strap.metal.right, tap_y)))

    # bitlines through the cell, each joined to its strap below the device
    bitlines = []
    for x, strap in ((f.bitline_x, straps[1]), (W - f.bitline_x, straps[2])):
        line = Box(x - f.bitline_half, bottom, x + f.bitline_half, top)
        bitlines.append(line)
        shapes.append(("first_metal", line))
        shapes.append(("first_metal", Box(strap.metal.left, jog_bottom, strap.metal.right, strap.metal.bottom)))
        shapes.append(("first_metal", Box(min(line.left, strap.metal.left), jog_bottom,
                                          max(line.right, strap.metal.right), jog_top)))

    # gate bar down to PRE_B
    shapes.append(("local_interconnect", Box(W // 2 - f.half, contact_y - f.half, W // 2 + f.half, gate.local.top)))
    shapes += gate_shapes
    pre_b = rail(f, pre_y)
    shapes.append(("second_metal", pre_b))

    dy = -bottom
    shapes = tuple((layer, box.moved(0, dy)) for layer, box in shapes)
    ports = (("BL", "first_metal", bitlines[0].moved(0, dy), "signal"),
             ("BLB", "first_metal", bitlines[1].moved(0, dy), "signal"),
             ("PRE_B", "second_metal", pre_b.moved(0, dy), "signal"))
    ports += tuple(("VDD", "first_metal", line.moved(0, dy), "power") for line in supply_lines)
    return Plan(device=pfet.moved(0, dy), shapes=shapes, ports=ports, outline=Box(0, 0, W, top - bottom))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("precharge", grid=kit.GRID, order=PORTS)
    for layer, box in p.shapes:
        cell.paint(layer, box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    cell.outline = p.outline
    return cell
