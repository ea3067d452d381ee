# ----------------------------------------------------------------------------
# sense_amp.py : latch sense amp in common centroid, two rings
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields, is_dataclass, replace

from yertime.cells import bitcell
from yertime.layout import Box, Cell, LayoutError, centred
from yertime.layout import device
from yertime.layout.device import bounding, down, up
from yertime.primitives import guard_ring, matched_pair

PORTS   = ("BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS")
FINGERS = 2    # fingers of each device

# nets of the two latch pairs, by the names of matched_pair
LATCH_N = {"DA": "OUT", "DB": "OUTB", "GA": "OUTB", "GB": "OUT", "S": "TAIL"}
LATCH_P = {"DA": "OUTB", "DB": "OUT", "GA": "OUT", "GB": "OUTB", "S": "VDD"}

# input pair A BB A, its diffusion broken between the devices: device,
# finger order, dummies and the net of each diffusion from the left
INPUT = (("input_a", "A",  (1, 0), ("BL", "BL", "OUT")),
         ("input_b", "BB", (0, 0), ("OUTB", "BLB", "OUTB")),
         ("input_a", "A",  (0, 1), ("OUT", "BL", "BL")))

# tail: two fingers around a shared drain
TAIL = ("VSS", "TAIL", "VSS")

# Keep first metal of a latch node 1 um from SAE metal beside it, because
# 0.1 fF from SAE to one latch node alone offsets the latch by 16 mV.
SAE_SPACE = 1000


def flipped(value, axis):
    """Mirror every box of a plan about the line y = axis."""
    if isinstance(value, Box):
        return value.mirror_y(axis)
    if isinstance(value, tuple):
        return tuple(flipped(item, axis) for item in value)
    if is_dataclass(value):
        return replace(value, **{item.name: flipped(getattr(value, item.name), axis) for item in fields(value)})
    return value


def finger_width(table, name, grid):
    width = table[f"{name}_width"]
    if width % (FINGERS * grid):
        raise LayoutError(f"sense_amp: {name}_width {width} nm does not split into {FINGERS} fingers "
                          f"on the {grid} nm grid")
    return width // FINGERS


def centre_y(box):
    return (box.bottom + box.top) // 2


def shifted(shapes, dx, dy):
    return [(role, box.moved(dx, dy)) for role, box in shapes]


class Wiring:
    """Shapes of the routing: wires on second metal and stacked vias."""

    def __init__(self, kit):
        rule = kit.RULES
        self.via_half = rule["via.1a + 2 * via.4a"] // 2
        self.via_end = rule["via.5a"] - rule["via.4a"]
        self.wire_half = rule["m2.1"] // 2
        self.shapes = []

    def add(self, role, box):
        self.shapes.append((role, box))

    def via(self, x, y, first="y", second="y"):
        """A via whose first-metal and second-metal pads reach on in x or in y."""
        tile = centred(x, y, 2 * self.via_half, 2 * self.via_half)
        self.add("first_via", tile)
        for role, along in (("first_metal", first), ("second_metal", second)):
            grow_x, grow_y = (self.via_end, 0) if along == "x" else (0, self.via_end)
            self.add(role, Box(tile.left - grow_x, tile.bottom - grow_y, tile.right + grow_x, tile.top + grow_y))

    def on_bar(self, x, bar, side):
        """A via on a gate bar, flush with the bar's edge on the side of its
        fingers and reaching out on the other, at the height it returns."""
        if side == "top":
            y = bar.metal.bottom + self.via_half
        else:
            y = bar.metal.top - self.via_half
        self.via(x, y, first="x")
        return y

    def vertical(self, x, low, high):
        box = Box(x - self.wire_half, min(low, high) - self.wire_half, x + self.wire_half,
                  max(low, high) + self.wire_half)
        self.add("second_metal", box)
        return box

    def horizontal(self, y, low, high):
        box = Box(min(low, high) - self.wire_half, y - self.wire_half, max(low, high) + self.wire_half,
                  y + self.wire_half)
        self.add("second_metal", box)
        return box


def opening(kit, outlines, shapes, margin):
    """Inner edge of a ring: devices at the diffusion spacing, wiring at margin."""
    clear = kit.RULES["diff/tap.3"]
    grid = kit.GRID
    boxes = [Box(box.left - clear, box.bottom - clear, box.right + clear, box.top + clear) for box in outlines]
    boxes += [Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
              for role, box in shapes if role in ("first_metal", "local_interconnect")]
    frame = bounding(boxes)
    return Box(down(frame.left, grid), down(frame.bottom, grid), up(frame.right, grid), up(frame.top, grid))


@dataclass(frozen=True)
class Plan:
    width:      int
    height:     int
    bitline_x:  tuple     # BL, BLB
    latch_n:    device.Device
    latch_p:    device.Device
    tail:       device.Device
    balance:    device.Device
    inputs:     tuple     # left, middle and right part of the input pair
    ptap_ring:  guard_ring.Ring
    ntap_ring:  guard_ring.Ring
    well:       Box
    shapes:     tuple
    ports:      tuple
    labels:     tuple
    outline:    Box


def plan(kit, sizes):
    rule = kit.RULES
    grid = kit.GRID
    table = sizes["sense_amp"]
    column = bitcell.plan(kit, sizes)
    width = 2 * column.width
    bitline_x = (column.access_centre, column.width - column.access_centre)
    clear = rule["diff/tap.3"]
    pmos_wires, nmos_wires = Wiring(kit), Wiring(kit)
    via_half, via_end, wire_half = pmos_wires.via_half, pmos_wires.via_end, pmos_wires.wire_half
    pad_half = via_half + via_end
    pitch = 2 * via_half + rule["m2.2"]

    # half spacings to the cell edges
    edge_diffusion = rule["diff/tap.3"] // 2
    edge_metal = rule["m1.2"] // 2
    edge_well = rule["nwell.2a"] // 2

    # Keep wiring inside a ring the metal spacing from a via pad centred on
    # the ring, which is wider than the ring's metal.
    tap_half = (rule["licon.1"] + 2 * rule["licon.5a"]) // 2
    ring_metal_half = rule["mcon.1"] // 2 + rule["met1.4"]
    margin = rule["m1.2"] + via_half - tap_half

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    latch_n = matched_pair.pair(kit, "nfet", finger_width(table, "latch_n", grid), table["latch_n_length"], FINGERS)
    latch_p = matched_pair.pair(kit, "pfet", finger_width(table, "latch_p", grid), table["latch_p_length"], FINGERS)
    tail = device.plan(kit, "nfet", finger_width(table, "tail", grid), table["tail_length"], "G" * FINGERS,
                       {"G": "top"}, joins=((TAIL.index("TAIL"),),))

    # Put one more PMOS finger of the pair's size on OUTB, because the end
    # dummies and end diffusions of the NMOS pair load OUT more than those of
    # the PMOS pair load OUTB, which offsets the extracted latch by 50 mV.
    balance = device.plan(kit, "pfet", finger_width(table, "latch_p", grid), table["latch_p_length"], "G",
                          {"G": "top"})
    inputs = []
    x = 0
    for name, order, dummies, _ in INPUT:
        segment = device.plan(kit, "pfet", finger_width(table, name, grid), table[f"{name}_length"],
                              order, {order[0]: "bottom"}, dummies=dummies, dummy_end="top")
        inputs.append(segment.moved(x, 0))
        x += segment.diffusion.width + clear
    middle_input, right_input = inputs[1:]

    # ------------------------------------------------------------------------
    # PMOS row: input pair, PMOS latch pair, balance finger
    # ------------------------------------------------------------------------
    # gate bars of the input pair on one strip
    bars = [segment.gates[0].metal for segment in inputs]
    strip = Box(bars[0].left, min(bar.bottom for bar in bars), bars[-1].right, bars[0].top)
    pmos_wires.add("first_metal", strip)

    # Turn the PMOS pair over, so that its gate bar on OUT faces the NMOS
    # row and its drain track on OUTB runs above its source track.
    rise_out = strip.right + SAE_SPACE + pad_half
    pmos_pair = flipped(latch_p.device, latch_p.device.diffusion.height // 2)
    pair_left = max(right_input.diffusion.right + clear,
                    rise_out + pad_half + rule["m2.2"] + pmos_pair.diffusion.left - pmos_pair.tracks[0].left)
    pmos_pair = pmos_pair.moved(up(pair_left, grid), 0)
    pmos_nets = [LATCH_P[net] for net in latch_p.nets]
    pmos_out_bar = pmos_pair.gate("A", matched_pair.ENDS["A"])
    pmos_outb_bar = pmos_pair.gate("B", matched_pair.ENDS["B"])
    pmos_outb_track = pmos_pair.tracks[latch_p.shared.index("DA")]
    pmos_supply_track = pmos_pair.tracks[latch_p.shared.index("S")]
    out_drain = pmos_pair.straps[pmos_nets.index("OUT")]

    # risers: OUTB on the inner end diffusion, OUT and VDD down from the pair
    rise_outb = pmos_pair.straps[pmos_nets.index("OUTB") + 1].x
    drop_out = pmos_out_bar.metal.right - pad_half
    drop_supply = pmos_pair.straps[pmos_nets.index("VDD")].x

    # PMOS pair: OUT drain to its bar, OUTB track to its bar
    pmos_wires.add("first_metal", Box(out_drain.metal.left, pmos_out_bar.metal.bottom,
                                      out_drain.metal.right, out_drain.metal.top))
    y = pmos_wires.on_bar(out_drain.x, pmos_outb_bar, "top")
    pmos_wires.vertical(out_drain.x, centre_y(pmos_outb_track), y)

    # balance finger: gate and both diffusions on the OUTB bar of the pair
    balance = balance.moved(pmos_pair.diffusion.right + clear, pmos_pair.diffusion.bottom)
    balance_bar = balance.gates[0]
    first, last = balance.straps[0].metal, balance.straps[-1].metal
    pmos_wires.add("first_metal", Box(first.left, first.top - via_end, last.right, balance_bar.metal.top))
    link_bottom = min(balance_bar.metal.bottom, pmos_outb_bar.metal.bottom)
    link_top = max(balance_bar.metal.top, pmos_outb_bar.metal.top)
    pmos_wires.add("first_metal", Box(pmos_outb_bar.metal.right, link_bottom, first.left, link_top))

    # lines above the input pair: OUT, OUTB, BL, then the BLB via
    strap_top = max(strap.metal.top for segment in inputs for strap in segment.straps)
    line = {"OUT": strap_top + via_half}
    line["OUTB"] = line["OUT"] + pitch
    line["BL"] = line["OUTB"] + pitch
    line["BLB"] = line["BL"] + pitch
    taps = {net: [] for net in line}
    for segment, (_, _, _, nets) in zip(inputs, INPUT):
        for index, (strap, net) in enumerate(zip(segment.straps, nets)):
            # inner BL diffusion, joined through the dummy's gate bar
            if net == "BL" and index == 1:
                continue
            pmos_wires.add("first_metal", Box(strap.metal.left, strap.metal.top - via_end,
                                              strap.metal.right, line[net] + pad_half))
            pmos_wires.via(strap.x, line[net], first="y", second="x")
            taps[net].append(strap.x)
        for bar in segment.dummy_gates:
            inner = segment.straps[1].local
            pmos_wires.add("local_interconnect",
                           Box(inner.left, inner.top - rule["li.5"], inner.right, bar.local.top))

    # OUT from the PMOS bar to its line, OUTB from the track to its line
    pmos_wires.add("first_metal", Box(rise_out - pad_half, pmos_out_bar.metal.bottom,
                                      pmos_out_bar.metal.left, pmos_out_bar.metal.top))
    y = pmos_wires.on_bar(rise_out, pmos_out_bar, "bottom")
    pmos_wires.vertical(rise_out, y, line["OUT"])
    pmos_wires.horizontal(line["OUT"], min(taps["OUT"]), rise_out)
    pmos_wires.vertical(rise_outb, centre_y(pmos_outb_track), line["OUTB"])
    pmos_wires.horizontal(line["OUTB"], min(taps["OUTB"]), rise_outb)
    pmos_wires.horizontal(line["BL"], min(taps["BL"]), max(taps["BL"]))

    # SAE from the strip, OUT towards the NMOS row
    sae_input_x = middle_input.straps[1].x
    sae_input_y = pmos_wires.on_bar(sae_input_x, middle_input.gates[0], "bottom")
    out_via_y = pmos_wires.on_bar(drop_out, pmos_out_bar, "bottom")
    pmos_opening = opening(kit, [segment.outline for segment in inputs] + [pmos_pair.outline, balance.outline],
                           pmos_wires.shapes, margin)

    # ------------------------------------------------------------------------
    # NMOS row: tail and NMOS latch pair, under the PMOS row
    # ------------------------------------------------------------------------
    nmos_nets = [LATCH_N[net] for net in latch_n.nets]
    unplaced = latch_n.device
    unplaced_out_track = unplaced.tracks[latch_n.shared.index("DA")]
    unplaced_tail_track = unplaced.tracks[latch_n.shared.index("S")]
    unplaced_outb_bar = unplaced.gate("A", matched_pair.ENDS["A"])

    # OUTB lands on the pair's bar, OUT on its drain track beyond the source track
    lowest = max(rise_outb + pad_half - unplaced_outb_bar.metal.right,
                 drop_out + wire_half - unplaced_out_track.right)
    highest = min(rise_outb - pad_half - unplaced_outb_bar.metal.left,
                  drop_out - wire_half - rule["m2.2"] - unplaced_tail_track.right)
    if lowest > highest:
        raise LayoutError("sense_amp: the NMOS pair cannot meet both risers of the PMOS row")
    nmos_pair = unplaced.moved(up(lowest, grid), 0)
    nmos_out_track = nmos_pair.tracks[latch_n.shared.index("DA")]
    nmos_tail_track = nmos_pair.tracks[latch_n.shared.index("S")]
    nmos_outb_bar = nmos_pair.gate("A", matched_pair.ENDS["A"])
    nmos_out_bar = nmos_pair.gate("B", matched_pair.ENDS["B"])
    outb_drain = nmos_pair.straps[nmos_nets.index("OUTB")]

    # tail on the left, its drain pad level with the source track
    tail = tail.moved(nmos_pair.diffusion.left - clear - tail.diffusion.width,
                      centre_y(nmos_tail_track) - centre_y(tail.tracks[0]))
    tail_space = tail.gates[0].metal.right + SAE_SPACE - nmos_pair.straps[0].metal.left
    tail = tail.moved(-up(max(0, tail_space), grid), 0)
    bridge = nmos_wires.horizontal(centre_y(nmos_tail_track), tail.tracks[0].left,
                                   nmos_tail_track.left + 2 * wire_half)

    # NMOS pair: OUTB drain to its bar, OUT track to its bar
    nmos_wires.add("first_metal", Box(outb_drain.metal.left, outb_drain.metal.bottom,
                                      outb_drain.metal.right, nmos_outb_bar.metal.top))
    y = nmos_wires.on_bar(outb_drain.x, nmos_out_bar, "bottom")
    nmos_wires.vertical(outb_drain.x, y, centre_y(nmos_out_track))

    # OUTB riser on the pair, SAE on the tail bar
    outb_via_y = nmos_wires.on_bar(rise_outb, nmos_outb_bar, "top")
    tail_bar = tail.gates[0]
    sae_tail_x = tail_bar.metal.left + pad_half
    sae_tail_y = nmos_wires.on_bar(sae_tail_x, tail_bar, "top")
    nmos_opening = opening(kit, [tail.outline, nmos_pair.outline], nmos_wires.shapes, margin)

    # ------------------------------------------------------------------------
    # Rings stacked from the bottom edge, SAE line between them
    # ------------------------------------------------------------------------
    ptap_ring = guard_ring.plan(kit, nmos_opening, "ptap")
    nmos_dy = max(edge_diffusion - ptap_ring.outline.bottom, edge_metal - ptap_ring.metal[0].bottom)
    ptap_ring = ptap_ring.moved(0, nmos_dy)
    sae_bottom = ptap_ring.metal[2].top + rule["m1.2"]
    sae_top = sae_bottom + 2 * pad_half
    ntap_ring = guard_ring.plan(kit, pmos_opening, "ntap")
    pmos_dy = sae_top + rule["m1.2"] + via_half - ring_metal_half - ntap_ring.metal[0].bottom
    ntap_ring = ntap_ring.moved(0, pmos_dy)
    supply = ntap_ring.metal[2]
    stub_y = supply.top + rule["m1.2"] + pad_half
    height = up(max(stub_y + pad_half, ntap_ring.well.top + edge_well), grid)

    # both rings centred across the two columns
    left = min(ptap_ring.outline.left, ntap_ring.outline.left)
    right = max(ptap_ring.outline.right, ntap_ring.outline.right)
    if right - left > width:
        raise LayoutError(f"sense_amp: the rings span {right - left} nm, more than the two columns, {width} nm")
    dx = down((width - (right - left)) // 2 - left, grid)
    ptap_ring, ntap_ring = ptap_ring.moved(dx, 0), ntap_ring.moved(dx, 0)
    nmos_pair, tail = nmos_pair.moved(dx, nmos_dy), tail.moved(dx, nmos_dy)
    pmos_pair, balance = pmos_pair.moved(dx, pmos_dy), balance.moved(dx, pmos_dy)
    inputs = tuple(segment.moved(dx, pmos_dy) for segment in inputs)
    bridge = bridge.moved(dx, nmos_dy)

    # well across the cell, merging with the neighbours' wells
    well = Box(0, ntap_ring.well.bottom, width, ntap_ring.well.top)
    shapes = [("nwell", well)] + list(ptap_ring.shapes) + list(ntap_ring.shapes)
    for placed in (nmos_pair, tail, pmos_pair, balance) + inputs:
        shapes += placed.shapes
    shapes += shifted(nmos_wires.shapes, dx, nmos_dy) + shifted(pmos_wires.shapes, dx, pmos_dy)

    # ------------------------------------------------------------------------
    # Wiring between the rows and to the edges
    # ------------------------------------------------------------------------
    wires = Wiring(kit)
    vss = Box(0, ptap_ring.metal[0].bottom, width, ptap_ring.metal[0].top)
    vdd = Box(0, supply.bottom, width, supply.top)
    sae = Box(0, sae_bottom, width, sae_top)
    for rail in (vss, vdd, sae):
        wires.add("first_metal", rail)

    # tail sources down to the ring
    for strap, net in zip(tail.straps, TAIL):
        if net == "VSS":
            wires.add("first_metal", Box(strap.metal.left, vss.bottom, strap.metal.right, strap.metal.top))

    # SAE from its line to the tail bar and the input strip
    sae_y = centre_y(sae)
    wires.via(sae_tail_x + dx, sae_y)
    wires.vertical(sae_tail_x + dx, sae_y, sae_tail_y + nmos_dy)
    wires.via(sae_input_x + dx, sae_y)
    wires.vertical(sae_input_x + dx, sae_y, sae_input_y + pmos_dy)

    # OUT and OUTB across the gap, VDD from the PMOS sources to the ring
    out_wire = wires.vertical(drop_out + dx, out_via_y + pmos_dy, centre_y(nmos_out_track) + nmos_dy)
    outb_wire = wires.vertical(rise_outb + dx, outb_via_y + nmos_dy, centre_y(pmos_outb_track) + pmos_dy)
    ring_bottom = centre_y(ntap_ring.metal[0])
    wires.via(drop_supply + dx, ring_bottom, first="x")
    wires.vertical(drop_supply + dx, ring_bottom, centre_y(pmos_supply_track) + pmos_dy)

    # BL and BLB from their lines to the stubs on the top edge
    bl_x, blb_x = bitline_x
    blb_tap = middle_input.straps[1].x + dx
    if (bl_x + pad_half + rule["m2.2"] > min(blb_tap, blb_x) - pad_half
            and bl_x - pad_half - rule["m2.2"] < max(blb_tap, blb_x) + pad_half):
        raise LayoutError("sense_amp: the BL riser crosses the BLB line")
    wires.horizontal(line["BL"] + pmos_dy, bl_x, min(taps["BL"]) + dx)
    wires.vertical(bl_x, line["BL"] + pmos_dy, stub_y)
    wires.horizontal(line["BLB"] + pmos_dy, blb_tap, blb_x)
    wires.vertical(blb_x, line["BLB"] + pmos_dy, stub_y)
    stubs = []
    for x in bitline_x:
        wires.via(x, stub_y)
        stub = Box(x - column.metal_half, stub_y - pad_half, x + column.metal_half, height)
        wires.add("first_metal", stub)
        stubs.append(stub)
    shapes += wires.shapes

    # ports on the stubs, the rails and the risers across the SAE line
    ports = (("BL", "first_metal", stubs[0], "signal"),
             ("BLB", "first_metal", stubs[1], "signal"),
             ("SAE", "first_metal", sae, "signal"),
             ("OUT", "second_metal", Box(out_wire.left, sae.bottom, out_wire.right, sae.top), "signal"),
             ("OUTB", "second_metal", Box(outb_wire.left, sae.bottom, outb_wire.right, sae.top), "signal"),
             ("VDD", "first_metal", vdd, "power"),
             ("VSS", "first_metal", vss, "ground"))
    labels = (("TAIL", "second_metal", bridge),)
    return Plan(width=width, height=height, bitline_x=bitline_x, latch_n=nmos_pair, latch_p=pmos_pair, tail=tail,
                balance=balance, inputs=inputs, ptap_ring=ptap_ring, ntap_ring=ntap_ring, well=well,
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
