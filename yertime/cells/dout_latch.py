# ----------------------------------------------------------------------------
# dout_latch.py : SAE-gated OAI21 latch of the sense-amp outputs
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.cells import bitcell
from yertime.cells.precharge import mirrored
from yertime.layout import Box, Cell, LayoutError
from yertime.layout import device
from yertime.layout.device import row, up

PORTS   = ("OUT", "OUTB", "SAE", "DOUT", "VDD", "VSS")
COLUMNS = 2      # bitcell columns spanned
RAIL    = 480    # height of each supply rail

# Each gate is an OAI21: its output falls when the feedback is high and
# either the input or SAE_B is high. Columns from the left; a mirrored
# column has its input link on its right.
#          name       size      input   feedback  output   mirrored
GATES = (("reset",   "latch",  "OUT",  "Q",      "QB",    True),
         ("balance", "driver", "OUT",  "Q",      "DOUTB", False),
         ("drive",   "driver", "OUTB", "DOUTB",  "DOUT",  True),
         ("set",     "latch",  "OUTB", "QB",     "Q",     False))
LABELS  = ("Q", "QB", "DOUTB")

# second-metal tracks of the channel, bottom to top
TRACKS  = ("SAE_B", "SAE", "Q", "QB", "DOUTB", "SAE_B")

# Finger order of the main devices: input, then enable. The NMOS pair shares
# the stack diffusion between them; the PMOS pair is the series chain from
# the output to VDD. The feedback device of each row stands apart, so that
# its width can differ from the pair's.
MAIN    = "IE"
N_ENDS  = {"I": "bottom", "E": "top"}
P_ENDS  = {"I": "top", "E": "bottom"}


@dataclass(frozen=True)
class Column:
    name: str
    input: str
    feedback: str
    output: str
    nmos: device.Device
    nmos_feedback: device.Device
    pmos: device.Device
    pmos_feedback: device.Device
    link: Box
    riser: Box
    enable_strip: Box
    feedback_strip: Box
    input_bars: tuple
    ground_riser: Box
    supply_risers: tuple
    wires: tuple

    def devices(self):
        return (self.nmos, self.nmos_feedback, self.pmos, self.pmos_feedback)

    def metal(self):
        return (self.link, self.riser, self.enable_strip, self.feedback_strip, *self.input_bars,
                self.ground_riser, *self.supply_risers)


@dataclass(frozen=True)
class Inverter:
    nmos: device.Device
    pmos: device.Device
    gate_strip: Box
    ground_riser: Box
    supply_riser: Box
    wires: tuple


@dataclass(frozen=True)
class Plan:
    width: int
    height: int
    columns: tuple
    inverter: Inverter
    via_half: int
    pad_half: int
    link_x: dict
    track_y: tuple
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


def moved(value, dx, dy):
    return device.moved(value, dx, dy)


def centre_x(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2


def sized(table, key):
    return table[f"{key}_width"], table[f"{key}_length"]


def gate_devices(kit, table, size_name):
    """Main pair and feedback device of each row, each at its diffusion's lower left."""
    nmos = device.plan(kit, "nfet", *sized(table, f"{size_name}_pull_down"), MAIN, N_ENDS,
                       joins=((1,), (0, 2)))
    nmos_feedback = device.plan(kit, "nfet", *sized(table, f"{size_name}_pull_down"), "F", {"F": "top"},
                                joins=((0,),))
    pmos = device.plan(kit, "pfet", *sized(table, f"{size_name}_pull_up"), MAIN, P_ENDS, joins=((0,),))
    pmos_feedback = device.plan(kit, "pfet", *sized(table, f"{size_name}_feedback_up"), "F", {"F": "bottom"},
                                joins=((1,),))
    return nmos, nmos_feedback, pmos, pmos_feedback


def inverter_devices(kit, table):
    nmos = device.plan(kit, "nfet", *sized(table, "inverter_pull_down"), "G", {"G": "top"}, joins=((0,),))
    pmos = device.plan(kit, "pfet", *sized(table, "inverter_pull_up"), "G", {"G": "bottom"}, joins=((0,),))
    return nmos, pmos


def metal_range(plan, role="first_metal"):
    boxes = [box for layer, box in plan.shapes if layer == role]
    return min(box.bottom for box in boxes), max(box.top for box in boxes)


def poly_range(plan):
    boxes = [box for layer, box in plan.shapes if layer == "poly"]
    return min(box.bottom for box in boxes), max(box.top for box in boxes)


def bar_contacts(plan, side):
    """Lowest and highest edge of the poly-contact metal of the bars at one side."""
    bars = [bar for bar in plan.gates if bar.end == side]
    return min(bar.local.bottom for bar in bars), max(bar.local.top for bar in bars)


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


def column(kit, planned, name, input_net, feedback, output, nmos_top, pmos_bottom, supply_top,
           link_bottom, link_top, via_half, pad_half):
    """One gate with its input link centred on x = 0 and its devices to the right."""
    rule = kit.RULES
    grid = kit.GRID
    m1_space = rule["m1.2"]
    nmos, nmos_feedback, pmos, pmos_feedback = planned
    link = Box(-via_half, link_bottom, via_half, link_top)

    # main pairs beside the link, feedback devices a diffusion space further
    left = link.right + m1_space - nmos.straps[0].metal.left
    left += -left % grid
    apart = left + nmos.diffusion.right + rule["diff/tap.3"]
    nmos = nmos.moved(left, nmos_top - nmos.width)
    nmos_feedback = nmos_feedback.moved(apart, nmos_top - nmos_feedback.width)
    pmos = pmos.moved(left, pmos_bottom)
    pmos_feedback = pmos_feedback.moved(apart, pmos_bottom)

    # output: the first straps of both pairs joined across the channel
    low, high = nmos.straps[0].metal, pmos.straps[0].metal
    riser = Box(low.left, low.bottom, low.right, high.top)

    # enable and feedback bars joined across the channel
    strips = []
    for lower, upper, finger in ((nmos.gate("E", "top"), pmos.gate("E", "bottom"), nmos.fingers[1]),
                                 (nmos_feedback.gate("F", "top"), pmos_feedback.gate("F", "bottom"),
                                  nmos_feedback.fingers[0])):
        x = centre_x(finger)
        strips.append(Box(x - via_half, lower.metal.bottom, x + via_half, upper.metal.top))
    enable_strip, feedback_strip = strips

    # input bars out to the link
    input_bars = tuple(Box(link.left, bar.metal.bottom, bar.metal.right, bar.metal.top)
                       for bar in (nmos.gate("I", "bottom"), pmos.gate("I", "top")))

    # supply diffusions to the rails
    ground = nmos_feedback.straps[1].metal
    ground_riser = Box(ground.left, 0, ground.right, ground.top)
    supply_risers = tuple(Box(strap.metal.left, strap.metal.bottom, strap.metal.right, supply_top)
                          for strap in (pmos.straps[2], pmos_feedback.straps[0]))

    # stack diffusions on second metal; PMOS outputs joined on second metal
    wire = rule["m2.1"] // 2
    stack_y = centre_y(nmos.tracks[0])
    stack = Box(centre_x(nmos.straps[1].metal) - pad_half, stack_y - wire,
                centre_x(nmos_feedback.straps[0].metal) + pad_half, stack_y + wire)
    chain_y = centre_y(pmos.tracks[0])
    hold_x, hold_y = centre_x(pmos_feedback.straps[1].metal), centre_y(pmos_feedback.tracks[0])
    chain = Box(centre_x(pmos.straps[0].metal) - pad_half, chain_y - wire, hold_x + wire, chain_y + wire)
    drop = Box(hold_x - wire, min(chain_y, hold_y) - wire, hold_x + wire, max(chain_y, hold_y) + wire)

    for bar, other in ((nmos.gate("I", "bottom").metal, ground_riser),
                       (pmos.gate("I", "top").metal, supply_risers[0])):
        if bar.right + m1_space > other.left:
            raise LayoutError(f"dout_latch: the input bar of gate {name} meets a supply riser")
    return Column(name=name, input=input_net, feedback=feedback, output=output, nmos=nmos,
                  nmos_feedback=nmos_feedback, pmos=pmos, pmos_feedback=pmos_feedback, link=link, riser=riser,
                  enable_strip=enable_strip, feedback_strip=feedback_strip, input_bars=input_bars,
                  ground_riser=ground_riser, supply_risers=supply_risers, wires=(stack, chain, drop))


def extent(column_plan):
    """Left and right edge of a column's diffusion and first metal."""
    boxes = [box for part in column_plan.devices() for layer, box in part.shapes
             if layer in ("ndiff", "pdiff", "first_metal", "local_interconnect", "poly")]
    boxes += list(column_plan.metal())
    return min(box.left for box in boxes), max(box.right for box in boxes)


def plan(kit, sizes):
    rule = kit.RULES
    grid = kit.GRID
    table = sizes["dout_latch"]
    width = COLUMNS * bitcell.plan(kit, sizes).width
    via_half = rule["via.1a + 2 * via.4a"] // 2
    via_end = rule["via.5a"] - rule["via.4a"]
    pad_half = rule["via.1a_a"] // 2 + rule["m2.5"]
    m1_space = rule["m1.2"]
    track_pitch = 2 * via_half + rule["m2.2"]
    planned = {name: gate_devices(kit, table, size_name) for name, size_name, *_ in GATES}
    inverter_nmos, inverter_pmos = inverter_devices(kit, table)
    nmos_all = [part for parts in planned.values() for part in parts[:2]] + [inverter_nmos]
    pmos_all = [part for parts in planned.values() for part in parts[2:]] + [inverter_pmos]

    # substrate taps under the ground rail
    edge = max(rule["diff/tap.10"], up(rule["diff/tap.3"] // 2, grid))
    ground_rail = Box(0, 0, width, RAIL)
    ground_taps, tap_top = tap_strip(kit, edge, width - edge, RAIL // 2, "ptap")

    # NMOS row, diffusions aligned at the top
    nmos_top = up(max(max(RAIL + m1_space - metal_range(part)[0], tap_top + rule["poly.4"] - poly_range(part)[0])
                      + part.width for part in nmos_all), grid)

    # channel tracks, every via clear of the bar contacts
    first = max(bar_contacts(part, "top")[1] - part.width for part in nmos_all)
    track_0 = up(nmos_top + first + grid + via_half, grid)
    track_y = tuple(track_0 + index * track_pitch for index in range(len(TRACKS)))

    # PMOS row, diffusions aligned at the bottom
    nmos_poly_top = max(poly_range(part)[1] - part.width for part in nmos_all)
    pmos_bottom = up(max(max(track_y[-1] + via_half + grid - bar_contacts(part, "bottom")[0],
                             nmos_top + nmos_poly_top + rule["poly.2"] - poly_range(part)[0],
                             nmos_top + rule["diff/tap.9"] - part.well.bottom)
                         for part in pmos_all), grid)

    # input pins above the tallest input bar, then the supply rail
    input_y = pmos_bottom + max(centre_y(pmos.gate("I", "top").metal) for *_, pmos, _ in planned.values())
    link_top = input_y + via_half + via_end
    link_bottom = nmos_top + min(nmos.gate("I", "bottom").metal.bottom - nmos.width
                                 for nmos, *_ in planned.values())
    pmos_metal_top = max(metal_range(part)[1] for part in pmos_all)
    supply_bottom = up(max(link_top, pmos_bottom + pmos_metal_top) + m1_space, grid)
    supply_rail = Box(0, supply_bottom, width, supply_bottom + RAIL)
    supply_taps, well_tap_top = tap_strip(kit, edge, width - edge, supply_bottom + RAIL // 2, "ntap")
    height = up(max(well_tap_top + rule["diff/tap.10"], supply_rail.top), grid)

    # columns in local place, each input link centred on x = 0
    local = {}
    for name, size_name, input_net, feedback, output, mirror in GATES:
        built = column(kit, planned[name], name, input_net, feedback, output, nmos_top, pmos_bottom,
                       supply_rail.top, link_bottom, link_top, via_half, pad_half)
        local[name] = mirrored(built, 0) if mirror else built

    # The left pair mirrors the right pair about the centre, and the
    # inverter sits between them.
    centre = width // 2
    centre -= centre % grid
    inner = -extent(local["drive"])[0]
    outer = extent(local["set"])[1]
    half_inverter = (inverter_nmos.diffusion.right + 2 * rule["diff/tap.3"]) // 2
    lowest = centre + half_inverter + inner
    highest = width - edge - outer
    if lowest > highest:
        raise LayoutError(f"dout_latch: the gates and the inverter need {2 * (half_inverter + inner + outer + edge)} "
                          f"nm, more than the {width} nm cell")
    right_link = (lowest + highest) // 2
    right_link -= right_link % grid
    link_x = {"OUTB": right_link, "OUT": 2 * centre - right_link}
    columns = []
    for name, size_name, input_net, feedback, output, mirror in GATES:
        columns.append(moved(local[name], link_x[input_net], 0))

    # inverter at the centre, its output on second metal to both SAE_B tracks
    inverter_x = centre - inverter_nmos.diffusion.right // 2
    inverter_x -= inverter_x % grid
    inverter_nmos = inverter_nmos.moved(inverter_x, nmos_top - inverter_nmos.width)
    inverter_pmos = inverter_pmos.moved(inverter_x, pmos_bottom)
    finger = centre_x(inverter_nmos.fingers[0])
    gate_strip = Box(finger - via_half, inverter_nmos.gate("G", "top").metal.bottom,
                     finger + via_half, inverter_pmos.gate("G", "bottom").metal.top)
    ground = inverter_nmos.straps[1].metal
    supply = inverter_pmos.straps[1].metal
    wire = rule["m2.1"] // 2
    low_x = centre_x(inverter_nmos.straps[0].metal)
    high_x = centre_x(inverter_pmos.straps[0].metal)
    inverter = Inverter(
        nmos=inverter_nmos, pmos=inverter_pmos, gate_strip=gate_strip,
        ground_riser=Box(ground.left, 0, ground.right, ground.top),
        supply_riser=Box(supply.left, supply.bottom, supply.right, supply_rail.top),
        wires=(Box(low_x - wire, centre_y(inverter_nmos.tracks[0]) - wire, low_x + wire, track_y[0] + wire),
               Box(high_x - wire, track_y[-1] - wire, high_x + wire, centre_y(inverter_pmos.tracks[0]) + wire)))

    # channel vias: outputs on their riser, feedback and enable on their strips
    taps = {net: [] for net in TRACKS}
    for part in columns:
        if part.output in taps:
            taps[part.output].append(centre_x(part.riser))
        taps[part.feedback].append(centre_x(part.feedback_strip))
        taps["SAE_B"].append(centre_x(part.enable_strip))
    taps["SAE"].append(centre_x(gate_strip))
    vias, wires = [], []
    for net, y in zip(TRACKS, track_y):
        xs = taps[net] + ([low_x, high_x] if net == "SAE_B" else [])
        vias += [(x, y) for x in taps[net]]
        if net == "SAE":
            left, right = 0, width
        else:
            left, right = min(xs) - pad_half, max(xs) + pad_half
        wires.append(Box(left, y - wire, right, y + wire))

    # input pins up to the top edge
    ports = []
    for net in ("OUT", "OUTB"):
        x = link_x[net]
        vias.append((x, input_y))
        stub = Box(x - via_half, input_y - via_half, x + via_half, height)
        wires.append(stub)
        ports.append((net, "second_metal", Box(stub.left, height - 2 * via_half, stub.right, height), "signal"))
    sae_y = track_y[TRACKS.index("SAE")]
    ports.append(("SAE", "second_metal", Box(0, sae_y - wire, width, sae_y + wire), "signal"))

    # driver output down to the bottom edge, from the far output diffusion
    driver = next(part for part in columns if part.output == "DOUT")
    output_x = centre_x(driver.nmos.straps[0].metal)
    stub = Box(output_x - via_half, 0, output_x + via_half, centre_y(driver.nmos.tracks[1]) + via_half)
    wires.append(stub)
    ports += [("DOUT", "second_metal", Box(stub.left, 0, stub.right, 2 * via_half), "signal"),
              ("VDD", "first_metal", supply_rail, "power"),
              ("VSS", "first_metal", ground_rail, "ground")]
    labels = tuple((part.output, "first_metal", part.riser) for part in columns if part.output in LABELS)
    labels += (("SAE_B", "first_metal", next(part.enable_strip for part in columns)),)

    wires += [Box(x - pad_half, y - via_half, x + pad_half, y + via_half) for x, y in vias]
    for part in columns:
        wires += list(part.wires)
    wires += list(inverter.wires)

    well = Box(0, min(part.well.bottom for part in (*(c.pmos for c in columns), *(c.pmos_feedback for c in columns),
                                                     inverter_pmos)), width, height)
    return Plan(width=width, height=height, columns=tuple(columns), inverter=inverter, via_half=via_half,
                pad_half=pad_half, link_x=link_x, track_y=track_y, input_y=input_y, vias=tuple(vias),
                wires=tuple(wires), ground_rail=ground_rail, supply_rail=supply_rail,
                taps=ground_taps + supply_taps, well=well, ports=tuple(ports), labels=labels,
                outline=Box(0, 0, width, height))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("dout_latch", grid=kit.GRID, order=PORTS)
    cell.paint("nwell", p.well)
    for layer, box in p.taps:
        cell.paint(layer, box)
    for box in (p.ground_rail, p.supply_rail):
        cell.paint("first_metal", box)

    for part in p.columns:
        for planned in part.devices():
            planned.paint(cell)
        for box in part.metal():
            cell.paint("first_metal", box)
    inverter = p.inverter
    for planned in (inverter.nmos, inverter.pmos):
        planned.paint(cell)
    for box in (inverter.gate_strip, inverter.ground_riser, inverter.supply_riser):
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
