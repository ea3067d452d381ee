# ----------------------------------------------------------------------------
# sense_amp.py : StrongARM latch sense amp, pairs in common centroid
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell, LayoutError, centred
from yertime.layout import device
from yertime.layout.device import bounding, down, up
from yertime.primitives import guard_ring

PORTS  = ("BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS")
LABELS = ("X", "Y", "TAIL")

# fingers of each device of a pair, half of them in each outer segment
FINGERS = 4

# PMOS latch pair: drain of each device, the end of its gate bar, and its
# tracks from the bottom
LATCH_P_DRAIN  = {"A": "OUT", "B": "OUTB"}
LATCH_P_ENDS   = {"A": "bottom", "B": "top"}
LATCH_P_TRACKS = ("OUTB", "VDD", "OUT")

# Keep the OUT and OUTB pins clear for a via2 pad of the level above (width,
# height), and the rails clear either side of where the bit slice drops its
# supply stacks.
PIN_PAD     = (280, 370)
PIN_SPACE   = 140
STACK_X     = {"VDD": 5210, "VSS": 6470}
STACK_CLEAR = 300

# VSS rail and the lowest second metal above the bottom edge, where the
# output latch below keeps its VDD rail and its pins
VSS_BOTTOM  = 145
LOWEST_WIRE = 615


def centre_x(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2


def shifted(shapes, dx, dy):
    return [(role, box.moved(dx, dy)) for role, box in shapes]


def finger_width(table, name, fingers, grid):
    width = table[f"{name}_width"]
    if width % (fingers * grid):
        raise LayoutError(f"sense_amp: {name}_width {width} nm does not split into {fingers} fingers "
                          f"on the {grid} nm grid")
    return width // fingers


def least_pitch(kit, length):
    rule = kit.RULES
    return length + 2 * rule["licon.11"] + rule["licon.1"]


class Wiring:
    """Shapes of the routing: wires on second metal and first vias."""

    def __init__(self, kit):
        rule = kit.RULES
        self.via_half = rule["via.1a + 2 * via.4a"] // 2
        self.via_end = rule["via.5a"] - rule["via.4a"]
        self.wire_half = rule["m2.1"] // 2
        self.pad_half = self.via_half + self.via_end
        self.shapes = []

    def add(self, role, box):
        self.shapes.append((role, box))
        return box

    def via(self, x, y, first="y", second="y"):
        """A via whose first-metal and second-metal pads reach on in x or in y."""
        tile = centred(x, y, 2 * self.via_half, 2 * self.via_half)
        self.add("first_via", tile)
        for role, along in (("first_metal", first), ("second_metal", second)):
            grow_x, grow_y = (self.via_end, 0) if along == "x" else (0, self.via_end)
            self.add(role, Box(tile.left - grow_x, tile.bottom - grow_y, tile.right + grow_x, tile.top + grow_y))

    def on_bar(self, x, bar, side):
        """A via on a gate bar, flush with the bar's edge towards its fingers
        and reaching out on the other, at the height it returns."""
        if side == "top":
            y = bar.metal.bottom + self.via_half
        else:
            y = bar.metal.top - self.via_half
        self.via(x, y, first="x")
        return y

    def vertical(self, x, low, high, role="second_metal", half=None):
        half = self.wire_half if half is None else half
        return self.add(role, Box(x - half, min(low, high) - half, x + half, max(low, high) + half))

    def horizontal(self, y, low, high, role="second_metal", half=None):
        half = self.wire_half if half is None else half
        return self.add(role, Box(min(low, high) - half, y - half, max(low, high) + half, y + half))


def opening(kit, outlines, shapes, margin):
    """Inner edge of a ring: devices at the diffusion spacing, wiring at margin."""
    clear = kit.RULES["diff/tap.3"]
    grid = kit.GRID
    boxes = [Box(box.left - clear, box.bottom - clear, box.right + clear, box.top + clear) for box in outlines]
    boxes += [Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
              for role, box in shapes if role in ("first_metal", "local_interconnect")]
    frame = bounding(boxes)
    return Box(down(frame.left, grid), down(frame.bottom, grid), up(frame.right, grid), up(frame.top, grid))


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# A device drawn as separate diffusions, each a segment that lists the net of
# each strap. The NMOS pairs are half of device A, all of device B and the
# other half of A, so that both centroids meet in the middle.

@dataclass(frozen=True)
class Segment:
    name:   str
    device: device.Device
    nets:   tuple      # net of each strap, left to right

    def moved(self, dx, dy):
        return Segment(self.name, self.device.moved(dx, dy), self.nets)

    def straps(self, net):
        return [strap for strap, name in zip(self.device.straps, self.nets) if name == net]


def alternating(first, second, fingers):
    """Strap nets of fingers sharing diffusions, from first."""
    return tuple(first if index % 2 == 0 else second for index in range(fingers + 1))


def segment(kit, name, kind, width, length, fingers, nets, end, pitch=None, joins=(), slots=None):
    letter = "G"
    placed = device.plan(kit, kind, width, length, letter * fingers, {letter: end},
                         joins=tuple(tuple(index for index, net in enumerate(nets) if net == joined)
                                     for joined in joins),
                         pitch=pitch, slots=slots)
    return Segment(name, placed, nets)


def in_a_row(segments, clear, start=0):
    """Segments left to right at the diffusion spacing, bottoms at y = 0."""
    placed, x = [], start
    for part in segments:
        moved = part.moved(x - part.device.diffusion.left, -part.device.diffusion.bottom)
        placed.append(moved)
        x = moved.device.diffusion.right + clear
    return placed


@dataclass(frozen=True)
class Plan:
    width:      int
    height:     int
    bitline_x:  tuple     # BL, BLB
    tails:      tuple     # left and right tail finger
    inputs:     tuple     # half of input_blb, input_bl, other half of input_blb
    latch_n:    tuple     # half of latch_n_a, latch_n_b, other half of latch_n_a
    latch_p:    tuple     # segments of one finger of each PMOS latch device
    resets:     dict      # reset device by the net it pulls up
    ptap_ring:  guard_ring.Ring
    ntap_ring:  guard_ring.Ring
    well:       Box
    shapes:     tuple
    ports:      tuple
    labels:     tuple
    outline:    Box


def keep_clear(kit, shapes, ports):
    """Refuse metal in the way of the pads that the bit slice drops."""
    rule = kit.RULES
    boxes = {name: box for name, _, box, _ in ports}
    for name in ("OUT", "OUTB"):
        pin = boxes[name]
        pad = centred((pin.left + pin.right) // 2, (pin.bottom + pin.top) // 2, *PIN_PAD)
        zone = Box(pad.left - PIN_SPACE, pad.bottom - PIN_SPACE, pad.right + PIN_SPACE, pad.top + PIN_SPACE)
        for role, box in shapes:
            if role == "second_metal" and overlaps(box, zone) and not contains(box, pin):
                raise LayoutError(f"sense_amp: second metal {box} lies within {PIN_SPACE} nm of the pad on {name}")
    for name, x in STACK_X.items():
        rail = boxes[name]
        for role, space in (("first_metal", rule["m1.2"]), ("second_metal", rule["m2.2"])):
            zone = Box(x - STACK_CLEAR, rail.bottom - space, x + STACK_CLEAR, rail.top + space)
            for found, box in shapes:
                if found == role and overlaps(box, zone) and not (role == "first_metal" and rail.bottom <= box.bottom
                                                                  and box.top <= rail.top):
                    raise LayoutError(f"sense_amp: {role.replace('_', ' ')} {box} lies on the {name} rail within "
                                      f"{STACK_CLEAR} nm of x = {x} nm")


def overlaps(one, other):
    return one.left < other.right and other.left < one.right and one.bottom < other.top and other.bottom < one.top


def contains(outer, inner):
    return (outer.left <= inner.left and inner.right <= outer.right
            and outer.bottom <= inner.bottom and inner.top <= outer.top)


def check_table(table):
    for name in ("input_bl", "input_blb", "latch_n", "latch_p", "tail", "reset_output", "reset_inner"):
        for key in ("width", "length"):
            if f"{name}_{key}" not in table:
                raise LayoutError(f"sense_amp: the sizes table lacks {name}_{key}")


def plan(kit, sizes):
    rule = kit.RULES
    grid = kit.GRID
    table = sizes["sense_amp"]
    check_table(table)
    column = bitcell.plan(kit, sizes)
    width = 2 * column.width
    centre = width // 2
    bitline_x = (column.access_centre, column.width - column.access_centre)
    clear = rule["diff/tap.3"]
    if FINGERS % 4:
        raise LayoutError(f"sense_amp: {FINGERS} fingers a device do not halve into segments of even count")
    half = FINGERS // 2

    nmos, pmos, wires = Wiring(kit), Wiring(kit), Wiring(kit)
    via_half, pad_half, wire_half = nmos.via_half, nmos.pad_half, nmos.wire_half
    m1_space, m2_space = rule["m1.2"], rule["m2.2"]
    lane = 2 * pad_half + m2_space          # centres of two second-metal pads side by side
    tap_half = (rule["licon.1"] + 2 * rule["licon.5a"]) // 2
    ring_metal_half = rule["mcon.1"] // 2 + rule["met1.4"]
    margin = m1_space + via_half - tap_half

    # ------------------------------------------------------------------------
    # Lanes beside the rows: BL and BLB outside, SAE, then X and Y
    # ------------------------------------------------------------------------
    lanes = {"BL": m2_space // 2 + pad_half}
    lanes["SAE_LEFT"] = lanes["BL"] + lane
    lanes["X"] = lanes["SAE_LEFT"] + lane
    lanes = {name: up(x, grid) for name, x in lanes.items()}
    lanes.update({"BLB": width - lanes["BL"], "SAE_RIGHT": width - lanes["SAE_LEFT"], "Y": width - lanes["X"]})

    # ------------------------------------------------------------------------
    # PMOS latch pair: segments of one A and one B finger around VDD
    # ------------------------------------------------------------------------
    # Give every segment a drain at each end, so that OUT and OUTB carry the
    # same diffusions; dummies on one drain would load it by several fF.
    p_width = finger_width(table, "latch_p", FINGERS, grid)
    p_parts = []
    for index in range(FINGERS):
        order = "AB" if index % 2 == 0 else "BA"
        nets = (LATCH_P_DRAIN[order[0]], "VDD", LATCH_P_DRAIN[order[1]])
        placed = device.plan(kit, "pfet", p_width, table["latch_p_length"], order, LATCH_P_ENDS,
                             joins=tuple((nets.index(net),) for net in LATCH_P_TRACKS),
                             slots=tuple(range(len(LATCH_P_TRACKS))))
        p_parts.append(Segment(f"latch_p_{index}", placed, nets))
    p_parts = in_a_row(p_parts, clear)
    p_middle = (p_parts[0].device.straps[0].x + p_parts[-1].device.straps[-1].x) // 2
    p_parts = [part.moved(centre - p_middle, 0) for part in p_parts]
    out_risers = (p_parts[0].straps("OUT")[0].x, p_parts[-1].straps("OUT")[0].x)
    supply_drops = (p_parts[0].straps("VDD")[0].x, p_parts[-1].straps("VDD")[0].x)
    outb_x = centre
    if (p_parts[0].device.straps[0].x != out_risers[0] or p_parts[-1].device.straps[-1].x != out_risers[1]
            or (p_middle - centre) % grid):
        raise LayoutError("sense_amp: the PMOS pair does not end on OUT at both sides")

    # ------------------------------------------------------------------------
    # NMOS rows: tails and input pair, the NMOS latch pair above
    # ------------------------------------------------------------------------
    pitch = up(max(least_pitch(kit, table[key])
                   for key in ("input_bl_length", "input_blb_length", "latch_n_length")), 2 * grid)
    blb_width = finger_width(table, "input_blb", FINGERS, grid)
    bl_width = finger_width(table, "input_bl", FINGERS, grid)
    tail_width = finger_width(table, "tail", 2, grid)
    input_a = alternating("TAIL", "X", half)
    input_b = alternating("TAIL", "Y", FINGERS)
    row_input = in_a_row([
        segment(kit, "tail_left", "nfet", tail_width, table["tail_length"], 1, ("VSS", "TAIL"), "bottom"),
        segment(kit, "input_blb_left", "nfet", blb_width, table["input_blb_length"], half, input_a, "bottom",
                pitch, joins=("TAIL",)),
        segment(kit, "input_bl", "nfet", bl_width, table["input_bl_length"], FINGERS, input_b, "bottom",
                pitch, joins=("TAIL", "Y"), slots=(0, -1)),
        segment(kit, "input_blb_right", "nfet", blb_width, table["input_blb_length"], half, input_a, "bottom",
                pitch, joins=("TAIL",)),
        segment(kit, "tail_right", "nfet", tail_width, table["tail_length"], 1, ("TAIL", "VSS"), "bottom"),
    ], clear)
    middle = row_input[2].device.straps[FINGERS // 2].x
    row_input = [part.moved(centre - middle, 0) for part in row_input]
    tail_left, blb_left, bl_input, blb_right, tail_right = row_input

    latch_a = alternating("OUT", "X", half)
    latch_b = alternating("OUTB", "Y", FINGERS)
    row_latch = in_a_row([
        segment(kit, "latch_n_a_left", "nfet", finger_width(table, "latch_n", FINGERS, grid),
                table["latch_n_length"], half, latch_a, "top", pitch, joins=("X", "OUT"), slots=(1, -1)),
        segment(kit, "latch_n_b", "nfet", finger_width(table, "latch_n", FINGERS, grid),
                table["latch_n_length"], FINGERS, latch_b, "bottom", pitch, joins=("Y",), slots=(0,)),
        segment(kit, "latch_n_a_right", "nfet", finger_width(table, "latch_n", FINGERS, grid),
                table["latch_n_length"], half, latch_a, "top", pitch, joins=("X", "OUT"), slots=(1, -1)),
    ], clear, blb_left.device.diffusion.left)
    for upper, lower in zip(row_latch, row_input[1:4]):
        if [strap.x for strap in upper.device.straps] != [strap.x for strap in lower.device.straps]:
            raise LayoutError("sense_amp: the latch pair's straps do not stand over the input pair's")

    # Lift the latch row clear of the input row and of the links under it.
    # The tails stand beside the latch row, so only the input pair counts.
    input_top = max(max(part.device.outline.top for part in row_input[1:4]),
                    max(strap.metal.top for part in row_input[1:4] for strap in part.device.straps))
    latch_bottom = min(part.device.outline.bottom for part in row_latch)
    row_latch = [part.moved(0, up(input_top + m1_space + 2 * pad_half - latch_bottom, grid))
                 for part in row_latch]
    latch_left, latch_b_part, latch_right = row_latch

    # X straight up on first metal, Y through jumpers between the tracks
    for lower, upper in ((blb_left, latch_left), (blb_right, latch_right)):
        for low, high in zip(lower.straps("X"), upper.straps("X")):
            nmos.add("first_metal", Box(low.metal.left, low.metal.bottom, low.metal.right, high.metal.top))
    y_low, y_high = bl_input.device.tracks[1], latch_b_part.device.tracks[0]
    for strap in latch_b_part.straps("Y"):
        nmos.vertical(strap.x, centre_y(y_low), centre_y(y_high))

    # TAIL across the breaks of the input row
    for left, right in zip(row_input, row_input[1:]):
        a, b = left.device.straps[-1], right.device.straps[0]
        low = max(a.metal.bottom, b.metal.bottom)
        nmos.add("first_metal", Box(a.metal.left, low, b.metal.right, low + 2 * ring_metal_half))

    # OUT and X lines across the latch row, out to the risers and the X lane
    out_track = latch_left.device.tracks[1]
    x_track = latch_left.device.tracks[0]
    out_ends = [strap.x for part in (latch_left, latch_right) for strap in part.straps("OUT")] + list(out_risers)
    nmos.horizontal(centre_y(out_track), min(out_ends), max(out_ends))
    x_ends = [strap.x for part in (latch_left, latch_right) for strap in part.straps("X")]
    nmos.horizontal(centre_y(x_track), lanes["X"], max(x_ends))
    y_ends = [strap.x for strap in latch_b_part.straps("Y")]
    nmos.horizontal(centre_y(y_high), min(y_ends), lanes["Y"])
    if lanes["X"] + pad_half + m2_space > min(out_ends) - pad_half:
        raise LayoutError("sense_amp: the X lane meets the OUT line")

    # OUT onto the bar of latch_n_b from the inner OUT straps of latch_n_a
    b_bar = latch_b_part.device.gates[0].metal
    for strap in (latch_left.device.straps[-1], latch_right.device.straps[0]):
        nmos.add("first_metal", Box(strap.metal.left, b_bar.bottom, strap.metal.right, strap.metal.top))
        nmos.add("first_metal", Box(min(strap.metal.right, b_bar.right), b_bar.bottom,
                                    max(strap.metal.left, b_bar.left), b_bar.top))

    # OUTB: straps of latch_n_b up to a first-metal line over the A bars
    a_bars = [part.device.gates[0] for part in (latch_left, latch_right)]
    outb_y = max(bar.metal.top for bar in a_bars) + m1_space + ring_metal_half
    outb_line = nmos.horizontal(outb_y, a_bars[0].metal.left, a_bars[1].metal.right, role="first_metal",
                                half=ring_metal_half)
    for strap in latch_b_part.straps("OUTB"):
        nmos.add("first_metal", Box(strap.metal.left, strap.metal.bottom, strap.metal.right, outb_line.top))
    for bar in a_bars:
        for x in (bar.metal.left + ring_metal_half, bar.metal.right - ring_metal_half):
            nmos.vertical(x, centre_y(bar.metal), outb_y, role="first_metal", half=ring_metal_half)
    nmos.via(outb_x, outb_y, first="x")

    # ------------------------------------------------------------------------
    # Gates of the input row: SAE, BLB and BL under it
    # ------------------------------------------------------------------------
    bars = {part.name: part.device.gates[0] for part in row_input}
    via_bottom = min(bar.metal.top for bar in bars.values()) - 2 * via_half - nmos.via_end
    sae_y = via_bottom - m2_space - wire_half
    low_y = sae_y - 2 * wire_half - m2_space
    for name, lane_name in (("tail_left", "SAE_LEFT"), ("tail_right", "SAE_RIGHT")):
        bar = bars[name]
        x = down(centre_x(bar.metal), grid)
        y = nmos.on_bar(x, bar, "bottom")
        nmos.vertical(x, y, sae_y)
        nmos.horizontal(sae_y, x, lanes[lane_name])
    blb_ends = []
    for name in ("input_blb_left", "input_blb_right"):
        bar = bars[name]
        x = down(centre_x(bar.metal), grid)
        nmos.vertical(x, centre_y(bar.metal), low_y, role="first_metal", half=ring_metal_half)
        blb_ends.append(x)
    nmos.horizontal(low_y, blb_ends[0], blb_ends[1], role="first_metal", half=ring_metal_half)
    nmos.via(blb_ends[1], low_y, first="x", second="x")
    nmos.horizontal(low_y, blb_ends[1], lanes["BLB"])
    bl_bar = bars["input_bl"]
    bl_x = down(centre_x(bl_bar.metal), grid)
    y = nmos.on_bar(bl_x, bl_bar, "bottom")
    nmos.vertical(bl_x, y, low_y)
    nmos.horizontal(low_y, bl_x, lanes["BL"])
    if bl_x + pad_half + m2_space > blb_ends[1] - pad_half:
        raise LayoutError("sense_amp: the BL line meets the BLB via")

    # ------------------------------------------------------------------------
    # P-tap ring from the bottom edge, VSS on its bottom side
    # ------------------------------------------------------------------------
    # Extend the opening down, so that the ring's bottom side lies on the VSS rail.
    nmos_parts = row_input + row_latch
    inside = opening(kit, [part.device.outline for part in nmos_parts], nmos.shapes, margin)
    rail_opening = VSS_BOTTOM + ring_metal_half + tap_half
    nmos_dy = up(max(rail_opening - inside.bottom, LOWEST_WIRE + pad_half - low_y), grid)
    ptap_ring = guard_ring.plan(kit, Box(inside.left, rail_opening, inside.right, inside.top + nmos_dy), "ptap")
    if ptap_ring.metal[0].bottom != VSS_BOTTOM:
        raise LayoutError(f"sense_amp: the VSS rail starts at {ptap_ring.metal[0].bottom} nm, not {VSS_BOTTOM} nm")
    nmos_shapes = shifted(nmos.shapes, 0, nmos_dy)
    row_input = [part.moved(0, nmos_dy) for part in row_input]
    row_latch = [part.moved(0, nmos_dy) for part in row_latch]
    tail_left, blb_left, bl_input, blb_right, tail_right = row_input
    latch_left, latch_b_part, latch_right = row_latch
    sae_y, low_y, outb_y = sae_y + nmos_dy, low_y + nmos_dy, outb_y + nmos_dy
    out_track = out_track.moved(0, nmos_dy)
    x_track = x_track.moved(0, nmos_dy)
    y_track = y_high.moved(0, nmos_dy)
    tail_track = bl_input.device.tracks[0]

    # tail sources onto the ring's sides
    left_side, right_side = ptap_ring.metal[3], ptap_ring.metal[1]
    low = tail_left.device.straps[0].metal.bottom
    nmos_shapes.append(("first_metal", Box(left_side.left, low, tail_left.device.straps[0].metal.right,
                                           low + 2 * ring_metal_half)))
    nmos_shapes.append(("first_metal", Box(tail_right.device.straps[-1].metal.left, low, right_side.right,
                                           low + 2 * ring_metal_half)))

    # ------------------------------------------------------------------------
    # SAE line over the P-tap ring, N-tap ring above it
    # ------------------------------------------------------------------------
    sae_bottom = ptap_ring.metal[2].top + m1_space
    sae_top = sae_bottom + 2 * pad_half
    sae_line = Box(0, sae_bottom, width, sae_top)
    sae_centre = centre_y(sae_line)

    # resets: drains under the risers, sources inward, tops level
    reset_plans = {}
    for net, key, drain_x, inward in (("X", "reset_inner", lanes["X"], 1),
                                      ("OUT", "reset_output", out_risers[1], -1),
                                      ("OUTB", "reset_output", outb_x, 1),
                                      ("Y", "reset_inner", lanes["Y"], -1)):
        nets = (net, "VDD") if inward > 0 else ("VDD", net)
        part = segment(kit, f"reset_{net.lower()}", "pfet", table[f"{key}_width"], table[f"{key}_length"], 1,
                       nets, "top", joins=(net,))
        drain = part.straps(net)[0]
        reset_plans[net] = part.moved(drain_x - drain.x, -part.device.diffusion.top)
    reset_bars = [part.device.gates[0] for part in reset_plans.values()]
    reset_line = Box(min(bar.metal.left for bar in reset_bars), min(bar.metal.bottom for bar in reset_bars),
                     max(bar.metal.right for bar in reset_bars), max(bar.metal.top for bar in reset_bars))
    pmos.add("first_metal", reset_line)

    # pair above the reset line, its tracks and bars joined across
    p_bottom = min(part.device.outline.bottom for part in p_parts)
    pair_lift = up(max(reset_line.top, max(part.device.outline.top for part in reset_plans.values()))
                   + 2 * m1_space - p_bottom, grid)
    p_parts = [part.moved(0, pair_lift) for part in p_parts]
    tracks = {}
    for index, net in enumerate(LATCH_P_TRACKS):
        xs = [strap.x for part in p_parts for strap in part.straps(net)]
        tracks[net] = pmos.horizontal(centre_y(p_parts[0].device.tracks[index]), min(xs), max(xs))
    bar_lines = {}
    for letter, end in LATCH_P_ENDS.items():
        found = [bar.metal for part in p_parts for bar in part.device.gates if bar.name == letter]
        bar_lines[end] = pmos.add("first_metal", Box(min(bar.left for bar in found), min(bar.bottom for bar in found),
                                                     max(bar.right for bar in found), max(bar.top for bar in found)))

    # OUT from its track onto the top bars, beside OUTB's riser
    stub_x = p_parts[len(p_parts) // 2].straps("OUT")[0].x
    pmos.via(stub_x, centre_y(bar_lines["top"]), first="x")
    pmos.vertical(stub_x, centre_y(tracks["OUT"]), centre_y(bar_lines["top"]))

    ntap_opening = opening(kit, [part.device.outline for part in list(reset_plans.values()) + p_parts],
                           pmos.shapes, margin)
    ntap_ring = guard_ring.plan(kit, ntap_opening, "ntap")
    pmos_dy = up(sae_top + m1_space + via_half - ring_metal_half - ntap_ring.metal[0].bottom, grid)
    pmos_dy = max(pmos_dy, up(ptap_ring.outline.top + rule["diff/tap.11"] - ntap_ring.well.bottom, grid))
    ntap_ring = ntap_ring.moved(0, pmos_dy)
    pmos_shapes = shifted(pmos.shapes, 0, pmos_dy)
    p_parts = [part.moved(0, pmos_dy) for part in p_parts]
    reset_plans = {net: part.moved(0, pmos_dy) for net, part in reset_plans.items()}
    tracks = {net: box.moved(0, pmos_dy) for net, box in tracks.items()}
    bar_lines = {end: box.moved(0, pmos_dy) for end, box in bar_lines.items()}
    reset_line = reset_line.moved(0, pmos_dy)
    vdd_rail = ntap_ring.metal[2]
    ring_bottom = ntap_ring.metal[0]

    # reset sources down to the ring
    for part in reset_plans.values():
        for strap in part.straps("VDD"):
            pmos_shapes.append(("first_metal", Box(strap.metal.left, ring_bottom.top - ring_metal_half,
                                                   strap.metal.right, strap.metal.top)))

    # ------------------------------------------------------------------------
    # Wires between the rows and to the top edge
    # ------------------------------------------------------------------------
    stub_y = vdd_rail.top + m1_space + pad_half
    height = up(max(stub_y + pad_half, ntap_ring.well.top + rule["nwell.2a"] // 2), grid)
    vss_rail = Box(0, ptap_ring.metal[0].bottom, width, ptap_ring.metal[0].top)
    vdd_line = Box(0, vdd_rail.bottom, width, vdd_rail.top)
    for rail in (vss_rail, vdd_line, sae_line):
        wires.add("first_metal", rail)

    # SAE lanes up to the SAE line, SAE from the line to the reset bars next
    # to the OUT risers, clear of the pin's pad. Keep the jumpers beside OUT,
    # because a jumper beside OUTB couples the rising SAE into OUTB and
    # moves the offset by 17.5 mV.
    for name in ("SAE_LEFT", "SAE_RIGHT"):
        wires.vertical(lanes[name], sae_y, sae_centre)
        wires.via(lanes[name], sae_centre)
    jumper = out_risers[0] - PIN_PAD[0] // 2 - PIN_SPACE - via_half
    jumper_xs = (jumper, width - jumper)
    for x in jumper_xs:
        wires.via(x, sae_centre)
        y = centre_y(reset_line)
        wires.via(x, y, first="x")
        wires.vertical(x, sae_centre, y)

    # risers: X and Y lanes, OUT and OUTB
    wires.vertical(lanes["X"], centre_y(x_track), centre_y(reset_plans["X"].device.tracks[0]))
    wires.vertical(lanes["Y"], centre_y(y_track), centre_y(reset_plans["Y"].device.tracks[0]))
    riser = {x: wires.vertical(x, centre_y(out_track), centre_y(tracks["OUT"])) for x in out_risers}
    wires.via(outb_x, centre_y(bar_lines["bottom"]), first="x")
    riser[outb_x] = wires.vertical(outb_x, outb_y, centre_y(tracks["OUTB"]))

    # VDD from the pair's outer source straps down to the ring
    for x in supply_drops:
        wires.via(x, centre_y(ring_bottom), first="x")
        wires.vertical(x, centre_y(ring_bottom), centre_y(tracks["VDD"]))

    # BL and BLB lanes up to the stubs on the top edge
    for name, x in zip(("BL", "BLB"), bitline_x):
        wires.vertical(lanes[name], low_y, stub_y)
        wires.horizontal(stub_y, lanes[name], x)
        wires.via(x, stub_y)
    stubs = []
    for x in bitline_x:
        stub = Box(x - column.metal_half, stub_y - pad_half, x + column.metal_half, height)
        wires.add("first_metal", stub)
        stubs.append(stub)

    # well across the cell, merging with the neighbours' wells
    well = Box(0, ntap_ring.well.bottom, width, ntap_ring.well.top)
    shapes = [("nwell", well)] + list(ptap_ring.shapes) + list(ntap_ring.shapes)
    for part in row_input + row_latch + list(reset_plans.values()) + p_parts:
        shapes += part.device.shapes
    shapes += nmos_shapes + pmos_shapes + wires.shapes

    # ports: pins of OUT and OUTB on the risers across the SAE line
    def pin(x):
        box = riser[x]
        return Box(box.left, sae_bottom, box.right, sae_top)

    ports = (("BL", "first_metal", stubs[0], "signal"),
             ("BLB", "first_metal", stubs[1], "signal"),
             ("SAE", "first_metal", sae_line, "signal"),
             ("OUT", "second_metal", pin(out_risers[1]), "signal"),
             ("OUTB", "second_metal", pin(outb_x), "signal"),
             ("VDD", "first_metal", vdd_line, "power"),
             ("VSS", "first_metal", vss_rail, "ground"))
    probes = {"X": centred(lanes["X"], centre_y(x_track), 2 * wire_half, 2 * wire_half),
              "Y": centred(lanes["Y"], centre_y(y_track), 2 * wire_half, 2 * wire_half),
              "TAIL": tail_track}
    labels = tuple((name, "second_metal", probes[name]) for name in LABELS)
    keep_clear(kit, shapes, ports)
    return Plan(width=width, height=height, bitline_x=bitline_x, tails=(tail_left, tail_right),
                inputs=(blb_left, bl_input, blb_right), latch_n=(latch_left, latch_b_part, latch_right),
                latch_p=tuple(p_parts), resets=reset_plans, ptap_ring=ptap_ring, ntap_ring=ntap_ring, well=well,
                shapes=tuple(shapes), ports=ports, labels=labels, outline=Box(0, 0, width, height))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("sense_amp", grid=kit.GRID, order=PORTS)
    for role, box in p.shapes:
        cell.paint(role, box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    for name, role, box in p.labels:
        cell.label(name, role, box)
    cell.outline = p.outline
    return cell
