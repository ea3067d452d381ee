# ----------------------------------------------------------------------------
# dout_latch.py : NAND set/reset latch of the sense-amp outputs
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.layout.device import row, up

PORTS   = ("OUT", "OUTB", "DOUT", "VDD", "VSS")
COLUMNS = 2      # bitcell columns spanned
RAIL    = 480    # height of each supply rail

# Each gate is a NAND2 of the sense-amp output (input) and a latch node
# (feedback). The balance gate copies the driver's load onto OUT, so that
# both sense-amp outputs see the same gates.
#          name       size      input   feedback  output
GATES = (("balance", "driver", "OUT",  "Q",      "DOUTB"),
         ("reset",   "latch",  "OUT",  "Q",      "QB"),
         ("set",     "latch",  "OUTB", "QB",     "Q"),
         ("drive",   "driver", "OUTB", "QB",     "DOUT"))
LABELS  = ("Q", "QB", "DOUTB")

# finger order of every device: input, then feedback
ORDER   = "IF"
N_ENDS  = {"I": "bottom", "F": "top"}
P_ENDS  = {"I": "top", "F": "bottom"}


@dataclass(frozen=True)
class Gate:
    name: str
    input: str
    feedback: str
    output: str
    nmos: device.Device
    pmos: device.Device
    riser: Box
    feedback_strip: Box
    input_link: Box
    input_bars: tuple
    ground_riser: Box
    supply_riser: Box

    def metal(self):
        return (self.riser, self.feedback_strip, self.input_link, *self.input_bars,
                self.ground_riser, self.supply_riser)


@dataclass(frozen=True)
class Plan:
    width: int
    height: int
    gates: tuple
    via_half: int
    pad_half: int
    track_y: dict
    join_y: int
    input_y: int
    vias: tuple
    wires: tuple
    ground_rail: Box
    supply_rail: Box
    taps: tuple
    well: Box
    ports: tuple
    labels: tuple
    outline: Box


def devices(kit, table, size, output_via):
    # Join the PMOS's two supply diffusions on a track, and bring its
    # output diffusion to second metal, because a gate bar blocks both.
    nmos = device.plan(kit, "nfet", table[f"{size}_pull_down_width"], table[f"{size}_pull_down_length"],
                       ORDER, N_ENDS, joins=((0,),) if output_via else ())
    pmos = device.plan(kit, "pfet", table[f"{size}_pull_up_width"], table[f"{size}_pull_up_length"],
                       ORDER, P_ENDS, joins=((1,), (0, 2)))
    return nmos, pmos


def centre_x(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2


def tap_strip(kit, left, right, y, tap):
    """A row of tap contacts under local interconnect and first-metal contacts."""
    rule = kit.RULES
    contact = rule["licon.1"]
    mcon = rule["mcon.1"]
    half = contact // 2
    tap_half = half + rule["licon.5a"]
    local = Box(left, y - half, right, y + half)
    shapes = [(tap, Box(left, y - tap_half, right, y + tap_half)), ("local_interconnect", local)]
    shapes += [(f"{tap}_contact", Box(x - half, y - half, x + half, y + half))
               for x in row(left + rule["licon.7"], right - rule["licon.7"], contact, rule["licon.2"], kit.GRID)]
    shapes += [("local_contact", Box(x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2))
               for x in row(local.left, local.right, mcon, rule["ct.2"], kit.GRID)]
    return tuple(shapes), y + tap_half


def plan(kit, sizes):
    rule = kit.RULES
    grid = kit.GRID
    table = sizes["dout_latch"]
    width = COLUMNS * bitcell.plan(kit, sizes).width
    via_half = rule["via.1a + 2 * via.4a"] // 2
    via_end = rule["via.5a"] - rule["via.4a"]
    pad_half = rule["via.1a_a"] // 2 + rule["m2.5"]
    mcon_half = rule["mcon.1"] // 2
    m1_space, m2_space = rule["m1.2"], rule["m2.2"]
    track_pitch = 2 * via_half + m2_space
    outputs = [name for name, _, _, _, output in GATES if output == "DOUT"]
    planned = [devices(kit, table, size, name in outputs) for name, size, _, _, _ in GATES]

    # substrate taps under the ground rail
    edge = max(rule["diff/tap.10"], up(rule["diff/tap.3"] // 2, grid))
    ground_rail = Box(0, 0, width, RAIL)
    ground_taps, tap_top = tap_strip(kit, edge, width - edge, RAIL // 2, "ptap")

    # NMOS row, diffusions aligned at the top
    nmos_top = max(max(RAIL + m1_space - nmos.gate("I", "bottom").metal.bottom,
                       tap_top + rule["poly.4"] - nmos.gate("I", "bottom").poly.bottom) + nmos.width
                   for nmos, _ in planned)
    nmos_top = up(nmos_top, grid)

    # channel: two latch tracks, then the output joins, clear of the bar contacts
    bar_contact_top = max(centre_y(nmos.gate("F", "top").local) - nmos.width for nmos, _ in planned) + mcon_half
    q_y = up(nmos_top + bar_contact_top + grid + via_half, grid)
    track_y = {"Q": q_y, "QB": q_y + track_pitch}
    join_y = track_y["QB"] + track_pitch

    # PMOS row, diffusions aligned at the bottom
    pmos_bottom = max(max(track_y["QB"] + via_half + grid + mcon_half - centre_y(pmos.gate("F", "bottom").local),
                          join_y + via_half + via_end + m1_space - pmos.straps[0].metal.bottom,
                          nmos_top + nmos.gate("F", "top").poly.top - nmos.width + rule["poly.2"]
                          - pmos.gate("F", "bottom").poly.bottom,
                          nmos_top + rule["diff/tap.9"] - pmos.well.bottom)
                      for nmos, pmos in planned)
    pmos_bottom = up(pmos_bottom, grid)

    # input joins over the PMOS row, then the supply rail and well taps
    input_y = pmos_bottom + max(centre_y(pmos.gate("I", "top").local) for _, pmos in planned)
    supply_bottom = up(max(max(input_y + via_half + via_end, pmos_bottom + pmos.gate("I", "top").metal.top)
                           for _, pmos in planned) + m1_space, grid)
    supply_rail = Box(0, supply_bottom, width, supply_bottom + RAIL)
    supply_taps, well_tap_top = tap_strip(kit, edge, width - edge, supply_bottom + RAIL // 2, "ntap")
    height = up(max(well_tap_top + rule["diff/tap.10"], supply_rail.top), grid)

    # gates, one to each quarter of the width
    pitch = width // len(GATES)
    gates, vias = [], []
    for index, ((name, _, input_net, feedback, output), (nmos, pmos)) in enumerate(zip(GATES, planned)):
        shift = centre_x(nmos.fingers[1]) - centre_x(pmos.fingers[1])
        link_right = min(nmos.straps[0].metal.left, pmos.straps[0].metal.left + shift) - m1_space
        span_left = link_right - 2 * via_half
        span = max(nmos.outline.right, pmos.outline.right + shift) - span_left
        x = index * pitch + (pitch - span) // 2 - span_left
        x -= x % grid
        if span + m1_space > pitch:
            raise LayoutError(f"dout_latch: gate {name} is {span} nm wide, more than a quarter "
                              f"of the {width} nm cell")
        nmos = nmos.moved(x, nmos_top - nmos.width)
        pmos = pmos.moved(x + shift, pmos_bottom)
        link_right += x

        # output diffusion up to the join, then over to the PMOS output
        strap = nmos.straps[0].metal
        riser = Box(strap.left, strap.bottom, strap.right, join_y + via_half + via_end)
        bar = nmos.gate("F", "top").metal
        if riser.right + m1_space > bar.left or riser.width < 2 * via_half:
            raise LayoutError(f"dout_latch: the output riser of gate {name} meets its feedback bar")

        # feedback bars of both devices joined across the channel
        finger = centre_x(nmos.fingers[1])
        strip = Box(finger - via_half, bar.bottom, finger + via_half, pmos.gate("F", "bottom").metal.top)

        # input bars joined beside the devices, up to the input join
        link = Box(link_right - 2 * via_half, nmos.gate("I", "bottom").metal.bottom,
                   link_right, input_y + via_half + via_end)
        input_bars = tuple(Box(link.left, bar.bottom, bar.right, bar.top)
                           for bar in (nmos.gate("I", "bottom").metal, pmos.gate("I", "top").metal))

        # supply diffusions to the rails
        ground = nmos.straps[2].metal
        supply = pmos.straps[2].metal
        ground_riser = Box(ground.left, ground_rail.bottom, ground.right, ground.top)
        supply_riser = Box(supply.left, supply.bottom, supply.right, supply_rail.top)
        for bar_box, riser_box in ((nmos.gate("I", "bottom").metal, ground_riser),
                                   (pmos.gate("I", "top").metal, supply_riser)):
            if bar_box.right + m1_space > riser_box.left:
                raise LayoutError(f"dout_latch: the input bar of gate {name} meets a supply riser")

        gates.append(Gate(name=name, input=input_net, feedback=feedback, output=output, nmos=nmos, pmos=pmos,
                          riser=riser, feedback_strip=strip, input_link=link, input_bars=input_bars,
                          ground_riser=ground_riser, supply_riser=supply_riser))
        vias.append((centre_x(riser), join_y))
        vias.append((centre_x(link), input_y))

    # second metal: output joins, latch tracks, input joins
    wires = []
    for gate in gates:
        output_x = centre_x(gate.pmos.straps[1].metal)
        riser_x = centre_x(gate.riser)
        wires.append(Box(min(riser_x, output_x) - via_half, join_y - via_half,
                         max(riser_x, output_x) + via_half, join_y + via_half))
        wires.append(Box(output_x - via_half, join_y - via_half,
                         output_x + via_half, centre_y(gate.pmos.tracks[0]) + via_half))
    for net, y in track_y.items():
        taps = [centre_x(gate.feedback_strip) for gate in gates if gate.feedback == net]
        taps += [centre_x(gate.riser) for gate in gates if gate.output == net]
        vias += [(x, y) for x in taps]
        wires.append(Box(min(taps) - pad_half, y - rule["m2.1"] // 2, max(taps) + pad_half, y + rule["m2.1"] // 2))
    ports = []
    for net, side in (("OUT", min), ("OUTB", max)):
        links = [centre_x(gate.input_link) for gate in gates if gate.input == net]
        wires.append(Box(min(links) - via_half, input_y - via_half, max(links) + via_half, input_y + via_half))
        stub = Box(side(links) - via_half, input_y - via_half, side(links) + via_half, height)
        wires.append(stub)
        ports.append((net, "second_metal", Box(stub.left, height - 2 * via_half, stub.right, height), "signal"))

    # driver output down to the cell's bottom edge
    driver = next(gate for gate in gates if gate.output == "DOUT")
    output_x = centre_x(driver.nmos.straps[0].metal)
    stub = Box(output_x - via_half, 0, output_x + via_half, centre_y(driver.nmos.tracks[0]) + via_half)
    wires.append(stub)
    ports += [("DOUT", "second_metal", Box(stub.left, 0, stub.right, 2 * via_half), "signal"),
              ("VDD", "first_metal", supply_rail, "power"),
              ("VSS", "first_metal", ground_rail, "ground")]
    labels = tuple((gate.output, "first_metal", gate.riser) for gate in gates if gate.output in LABELS)

    wires += [Box(x - pad_half, y - via_half, x + pad_half, y + via_half) for x, y in vias]

    well = Box(0, min(gate.pmos.well.bottom for gate in gates), width, height)
    return Plan(width=width, height=height, gates=tuple(gates), via_half=via_half, pad_half=pad_half,
                track_y=track_y, join_y=join_y, input_y=input_y, vias=tuple(vias), wires=tuple(wires),
                ground_rail=ground_rail, supply_rail=supply_rail, taps=ground_taps + supply_taps, well=well,
                ports=tuple(ports), labels=labels, outline=Box(0, 0, width, height))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("dout_latch", grid=kit.GRID, order=PORTS)
    cell.paint("nwell", p.well)
    for layer, box in p.taps:
        cell.paint(layer, box)
    for box in (p.ground_rail, p.supply_rail):
        cell.paint("first_metal", box)

    for gate in p.gates:
        gate.nmos.paint(cell)
        gate.pmos.paint(cell)
        for box in gate.metal():
            cell.paint("first_metal", box)

    for x, y in p.vias:
        cell.paint("first_via", Box(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half))
    for box in p.wires:
        cell.paint("second_metal", box)

    for name, role, box, use in p.ports:
        cell.port(name, role, box, use=use)
    for name, role, box in p.labels:
        cell.label(name, role, box)
    cell.outline = p.outline
    return cell
