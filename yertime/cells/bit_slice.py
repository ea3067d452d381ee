# ----------------------------------------------------------------------------
# bit_slice.py : one bit of the array with its column cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime import cells
from yertime.layout import Box, Cell, LayoutError, centred, placement
from yertime.primitives import tiled_array

# the slice's array: 16 rows of two columns, a dummy row above and below
ARRAY         = "slice_array"
ARRAY_ROWS    = 16
ARRAY_COLUMNS = 2
ARRAY_EDGES   = ("top", "bottom")

# columns of the 2:1 mux, each with its select and its complement
SELECTS = tuple(f"COL{column}{suffix}" for column in range(ARRAY_COLUMNS) for suffix in ("", "_B"))

PORTS = (tuple(f"WL{row}" for row in range(ARRAY_ROWS))
         + ("PRE_B",) + SELECTS + ("WE", "DIN", "SAE", "DOUT", "VDD", "VSS"))

# inner nets labelled in the top cell, for probes after extraction
PROBES = ("BL0", "BLB0", "BL1", "BLB1", "SBL", "SBLB", "OUT", "OUTB")

METALS = ("first_metal", "second_metal", "third_metal", "fourth_metal")
VIAS   = ("first_via", "second_via", "third_via")

# select tracks on third metal over the mux, lowest first
TRACKS = ("COL0", "COL1", "COL0_B", "COL1_B")

# write-driver lines carried across the empty second column
CARRIED = ("WE", "VDD", "VSS")


@dataclass(frozen=True)
class Vias:
    tile:   tuple    # Magic tile of each via, first to third
    beyond: tuple    # metal beyond a tile in one direction, below and above each via
    around: tuple    # metal beyond a tile on every side, below and above each via
    width:  tuple    # least width of each metal
    space:  tuple    # least spacing of each metal
    area:   tuple    # least area of each metal, nm^2


def vias(kit):
    rule = kit.RULES
    return Vias(
        tile=(rule["via.1a + 2 * via.4a"], rule["via2.1a + 2 * via2.4"], rule["via3.1 + 2 * via3.4"]),
        beyond=((rule["via.5a"] - rule["via.4a"], rule["m2.5"] - rule["m2.4"]),
                (rule["via2.4a - via2.4"], 0),
                (rule["via3.5 - via3.4"], 0)),
        around=((0, 0), (0, rule["met3.4"]), (0, rule["met4.3 - via3.4"])),
        width=(rule["m1.1"], rule["m2.1"], rule["met3.1"], rule["met4.1"]),
        space=(rule["m1.2"], rule["m2.2"], rule["met3.2"], rule["met4.2"]),
        area=(rule["m1.6"], rule["m2.6"], rule["met3.6"], rule["met4.4a"]))


def even(value, grid):
    step = 2 * grid
    return -(-value // step) * step


def stack(v, grid, x, y, low, high, along="y"):
    """Vias from metal level low to high (0 is first metal) centred at (x, y).
    Each metal above the lowest is padded for its vias, with its longer side
    along x or y, and the metals between the ends also to their least area."""
    if not 0 <= low < high < len(METALS):
        raise LayoutError(f"no via stack from metal {low + 1} to metal {high + 1}")
    shapes = []
    for level in range(low, high + 1):
        long_side, short_side = 0, 0
        if level > low:
            below = level - 1
            tile = v.tile[below]
            long_side = max(long_side, tile + 2 * max(v.beyond[below][1], v.around[below][1]))
            short_side = max(short_side, tile + 2 * v.around[below][1])
        if level < high:
            tile = v.tile[level]
            long_side = max(long_side, tile + 2 * max(v.beyond[level][0], v.around[level][0]))
            short_side = max(short_side, tile + 2 * v.around[level][0])
            shapes.append((VIAS[level], centred(x, y, tile, tile)))
        short_side = even(max(short_side, v.width[level]), grid)
        if low < level < high:
            long_side = max(long_side, -(-v.area[level] // short_side))
        long_side = even(long_side, grid)
        size = (short_side, long_side) if along == "y" else (long_side, short_side)
        shapes.append((METALS[level], centred(x, y, *size)))
    return shapes


def pad(shapes, role):
    return next(box for found, box in shapes if found == role)


def line(role, start, end, width):
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"bit_slice: a line from {start} to {end} is not straight")
    half = width // 2
    return [(role, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))]


def bend(role, start, end, width):
    # across first, then along y
    corner = (end[0], start[1])
    return line(role, start, corner, width) + line(role, corner, end, width)


def apart(box, other, space):
    return (box.left >= other.right + space or other.left >= box.right + space
            or box.bottom >= other.top + space or other.bottom >= box.top + space)


def clear_x(candidates, taps, v, grid):
    """First x where a via stack onto each (place, line, level, y) keeps the
    spacing of every metal of its part, the line itself aside."""
    for x in candidates:
        fits = True
        for place, line_box, low, y in taps:
            for role, box in stack(v, grid, x, y, low, 3):
                if role not in METALS[:2]:
                    continue
                others = [place.moved(shape) for shape in place.cell.shapes(role)]
                if not all(apart(box, other, v.space[METALS.index(role)]) for other in others
                           if apart(other, line_box, 0) or role != METALS[low]):
                    fits = False
        if fits:
            return x
    return None


def centre_x(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2


def port_boxes(part, name):
    return [(port.layer, port.box) for port in part.ports if port.name == name]


def level(role):
    return METALS.index(role)


@dataclass(frozen=True)
class Place:
    name:   str
    cell:   Cell
    x:      int
    y:      int
    flip_x: bool = False

    def moved(self, box):
        return placement(self.cell, self.x, self.y, self.flip_x, False)(box)

    def ports(self, name):
        return [(role, self.moved(box)) for role, box in port_boxes(self.cell, name)]

    def port(self, name, role=None):
        found = [(found_role, box) for found_role, box in self.ports(name) if role in (None, found_role)]
        if not found:
            raise LayoutError(f"bit_slice: {self.name} has no port {name}" + (f" on {role}" if role else ""))
        return found[0]


@dataclass(frozen=True)
class Plan:
    places:  tuple
    shapes:  tuple
    ports:   tuple
    labels:  tuple
    outline: Box


def parts(kit, sizes):
    core = cells.draw(kit, "bitcell", sizes)
    dummy_row = cells.draw(kit, "dummy_row_cell", sizes)
    array = tiled_array.tiled(ARRAY, core, ARRAY_ROWS, ARRAY_COLUMNS, ARRAY_EDGES, dummy_row=dummy_row)
    found = {"array": array}
    for name in ("precharge", "column_mux", "write_driver", "sense_amp", "dout_latch"):
        found[name] = cells.draw(kit, name, sizes)
    return found


def plan(kit, sizes):
    grid = kit.GRID
    v = vias(kit)
    drawn = parts(kit, sizes)
    pitch = drawn["precharge"].outline.width
    width = ARRAY_COLUMNS * pitch
    for name in ("array", "sense_amp", "dout_latch"):
        if drawn[name].outline.width != width:
            raise LayoutError(f"bit_slice: {name} is {drawn[name].outline.width} nm wide, "
                              f"not {ARRAY_COLUMNS} columns of {pitch} nm")

    # Mirror the latch in x when the sense amp's outputs lie in the other
    # order, so that the two output routes need not cross.
    sa, latch = drawn["sense_amp"], drawn["dout_latch"]
    sa_order = centre_x(port_boxes(sa, "OUT")[0][1]) < centre_x(port_boxes(sa, "OUTB")[0][1])
    latch_order = centre_x(port_boxes(latch, "OUT")[0][1]) < centre_x(port_boxes(latch, "OUTB")[0][1])

    # stack from the bottom: latch, sense amp, write driver, mux, precharge, array
    y = 0
    places = {}
    places["latch"] = Place("latch", latch, 0, y, flip_x=sa_order != latch_order)
    y += latch.outline.height
    places["sa"] = Place("sa", sa, 0, y)
    y += sa.outline.height
    places["driver"] = Place("driver", drawn["write_driver"], 0, y)
    y += drawn["write_driver"].outline.height
    for column in range(ARRAY_COLUMNS):
        places[f"mux{column}"] = Place(f"mux{column}", drawn["column_mux"], column * pitch, y, column % 2 == 1)
    y += drawn["column_mux"].outline.height
    for column in range(ARRAY_COLUMNS):
        places[f"pre{column}"] = Place(f"pre{column}", drawn["precharge"], column * pitch, y, column % 2 == 1)
    y += drawn["precharge"].outline.height
    places["array"] = Place("array", drawn["array"], 0, y)
    height = y + drawn["array"].outline.height

    shapes, ports, labels = [], [], []

    # fourth-metal risers, as wide as a via3 tile with its metal4 border
    riser = even(v.tile[2] + 2 * v.around[2][1], grid)

    # write-driver lines across the empty second column
    driver = places["driver"]
    carried = {}
    for name in CARRIED:
        role, box = driver.port(name, "second_metal")
        carried[name] = Box(0, box.bottom, width, box.top)
        shapes.append((role, Box(box.right, box.bottom, width, box.top)))

    # select tracks across the slice, one jog from each select stub
    mux0 = places["mux0"]
    stub_pad = pad(stack(v, grid, 0, 0, 1, 3, along="x"), "third_metal").height // 2
    track_width = even(max(v.width[2], v.tile[2]), grid)
    track_pitch = track_width + v.space[2]
    stub_low = mux0.port("COL", "second_metal")[1].bottom + v.tile[1] // 2
    stub_high = mux0.port("COL_B", "second_metal")[1].top - v.tile[1] // 2
    lowest = stub_low + stub_pad + v.space[2] + track_width // 2
    highest = stub_high - stub_pad - v.space[2] - track_width // 2
    if lowest + (len(TRACKS) - 1) * track_pitch > highest:
        raise LayoutError(f"bit_slice: {len(TRACKS)} select tracks do not fit between the mux's select lines")
    track_y = {name: lowest + number * track_pitch for number, name in enumerate(TRACKS)}
    for column in range(ARRAY_COLUMNS):
        mux = places[f"mux{column}"]
        for name, side in ((f"COL{column}", "COL"), (f"COL{column}_B", "COL_B")):
            _, stub = mux.port(side, "second_metal")
            # jog at one third of the stub from its column's outer end
            third = stub.width // 3
            x = stub.left + third if (side == "COL") != (column % 2 == 1) else stub.right - third
            x -= x % grid
            # via tile flush with the stub's edge away from the mux's supply line
            stub_y = stub_low if side == "COL" else stub_high
            shapes += stack(v, grid, x, stub_y, 1, 3, along="x")
            shapes += stack(v, grid, x, track_y[name], 2, 3, along="x")
            shapes += line("fourth_metal", (x, stub_y), (x, track_y[name]), riser)
    for name in TRACKS:
        box = Box(0, track_y[name] - track_width // 2, width, track_y[name] + track_width // 2)
        shapes.append(("third_metal", box))
        ports.append((name, "third_metal", Box(0, box.bottom, track_width, box.top), "signal"))

    # sense-amp outputs to the latch inputs on third metal
    latch_place = places["latch"]
    sa_place = places["sa"]
    route_width = even(v.tile[1] + 2 * v.around[1][1], grid)
    for name in ("OUT", "OUTB"):
        _, pin = sa_place.port(name, "second_metal")
        _, target = latch_place.port(name, "second_metal")
        start = (centre_x(pin), centre_y(pin))
        end = (centre_x(target), target.top - v.tile[1] // 2 - v.beyond[1][0])
        shapes += stack(v, grid, *start, 1, 2)
        shapes += stack(v, grid, *end, 1, 2)
        shapes += bend("third_metal", start, end, route_width)
        labels.append((name, "third_metal", centred(end[0], start[1], route_width, route_width)))

    # SAE of the sense amp down to the latch's SAE line. Each via stack takes
    # the first place from the left edge where it clears the wiring of its
    # part, and a third-metal jog at the parts' shared edge joins the two.
    _, sae_line = sa_place.port("SAE")
    sae_role = port_boxes(sa, "SAE")[0][0]
    latch_role, latch_line = latch_place.port("SAE")
    out_xs = [centre_x(latch_place.port(name, "second_metal")[1]) for name in ("OUT", "OUTB")]
    sae_pad = pad(stack(v, grid, 0, 0, 0, 3), "third_metal").width // 2
    first = riser // 2 + v.space[3] // 2
    last = min(out_xs) - route_width // 2 - v.space[2] - sae_pad
    places_x = range(first - first % grid, last, grid)
    sa_x = clear_x(places_x, [(sa_place, sae_line, level(sae_role), centre_y(sae_line))], v, grid)
    latch_x = clear_x(places_x, [(latch_place, latch_line, level(latch_role), centre_y(latch_line))], v, grid)
    if sa_x is None or latch_x is None:
        raise LayoutError("bit_slice: no room for the SAE via stacks left of the output routes")
    jog_y = sa_place.y
    shapes += stack(v, grid, sa_x, centre_y(sae_line), level(sae_role), 3)
    shapes += stack(v, grid, latch_x, centre_y(latch_line), level(latch_role), 3)
    shapes += line("fourth_metal", (sa_x, jog_y), (sa_x, centre_y(sae_line)), riser)
    shapes += line("fourth_metal", (latch_x, centre_y(latch_line)), (latch_x, jog_y), riser)
    if sa_x != latch_x:
        shapes += stack(v, grid, sa_x, jog_y, 2, 3, along="x")
        shapes += stack(v, grid, latch_x, jog_y, 2, 3, along="x")
        shapes += line("third_metal", (min(sa_x, latch_x), jog_y), (max(sa_x, latch_x), jog_y), track_width)
    ports.append(("SAE", sae_role, sae_line, "signal"))

    # DIN down to the bottom edge on fourth metal
    _, din = driver.port("DIN")
    din_x, din_y = centre_x(din), din.top - v.tile[0] // 2 - v.beyond[0][0]
    shapes += stack(v, grid, din_x, din_y, 0, 3)
    shapes.append(("fourth_metal", Box(din_x - riser // 2, 0, din_x + riser // 2, din_y + riser // 2)))
    ports.append(("DIN", "fourth_metal", Box(din_x - riser // 2, 0, din_x + riser // 2, riser), "signal"))

    # supply straps on fourth metal, one for VDD and one for VSS
    supply_width = 2 * riser
    vdd_x = pitch - supply_width // 2 - v.space[3] // 2
    vss_x = pitch + supply_width // 2 + v.space[3] // 2 + v.space[3]
    vdd_x -= vdd_x % grid
    vss_x -= vss_x % grid
    taps = {"VDD": [], "VSS": []}
    for name, x in (("VDD", vdd_x), ("VSS", vss_x)):
        for key in ("latch", "sa"):
            role, box = places[key].port(name)
            taps[name].append((x, centre_y(box), level(role)))
        taps[name].append((x, centre_y(carried[name]), 1))
        role, box = places["mux0"].port(name, "second_metal")
        taps[name].append((x, centre_y(box), 1))

    # array VDD through a second-metal jumper across the precharge supply lines
    pre0, pre1 = places["pre0"], places["pre1"]
    array_bottom = places["array"].y
    jumper_y = array_bottom - v.tile[1] - v.space[1] - v.tile[1] // 2 - v.beyond[1][0]
    rails = [box for place in (pre0, pre1) for _, box in place.ports("VDD")]
    for box in rails:
        if not box.bottom + v.tile[0] // 2 + v.beyond[0][0] <= jumper_y <= box.top - v.tile[0] // 2 - v.beyond[0][0]:
            raise LayoutError("bit_slice: the precharge VDD lines do not reach the jumper")
        shapes += stack(v, grid, centre_x(box), jumper_y, 0, 1)
    shapes.append(("second_metal", Box(min(box.left for box in rails) - v.beyond[0][1], jumper_y - v.tile[0] // 2,
                                       max(box.right for box in rails) + v.beyond[0][1], jumper_y + v.tile[0] // 2)))
    taps["VDD"].append((vdd_x, jumper_y, 1))

    # Tap every ground line of the array, because the bitcell joins the lines
    # above and below it only through the substrate.
    lines = sorted({centre_y(box) for role, box in places["array"].ports("VSS") if role == "second_metal"})
    taps["VSS"] += [(vss_x, y, 1) for y in lines]

    for name, found in taps.items():
        for x, y, low in found:
            shapes += stack(v, grid, x, y, low, 3, along="x")
        top = max(y for _, y, _ in found) + supply_width // 2
        x = found[0][0]
        shapes.append(("fourth_metal", Box(x - supply_width // 2, 0, x + supply_width // 2, top)))
        ports.append((name, "fourth_metal", Box(x - supply_width // 2, 0, x + supply_width // 2, supply_width),
                      "power" if name == "VDD" else "ground"))

    # ports of the parts
    array = places["array"]
    for row in range(ARRAY_ROWS):
        role, box = array.port(f"WL{row}")
        ports.append((f"WL{row}", role, box, "signal"))
    role, box = pre0.port("PRE_B")
    ports.append(("PRE_B", role, box, "signal"))
    ports.append(("WE", "second_metal", carried["WE"], "signal"))
    role, box = latch_place.port("DOUT")
    ports.append(("DOUT", role, box, "signal"))

    # probes
    for column in range(ARRAY_COLUMNS):
        for name in ("BL", "BLB"):
            role, box = places[f"pre{column}"].port(name)
            labels.append((f"{name}{column}", role, box))
    for name in ("SBL", "SBLB"):
        role, box = driver.port(name)
        labels.append((name, role, box))

    # Paint each label's box, because a label over a subcell's shape alone
    # names no net.
    shapes += [(role, box) for _, role, box in labels]

    return Plan(tuple(places.values()), tuple(shapes), tuple(ports), tuple(labels), Box(0, 0, width, height))


def layout(kit, sizes):
    p = plan(kit, sizes)
    cell = Cell("bit_slice", grid=kit.GRID, order=PORTS)
    for place in p.places:
        cell.instance(place.cell, place.x, place.y, place.flip_x, name=place.name)
    for role, box in p.shapes:
        cell.paint(role, box)
    for name, role, box, use in p.ports:
        cell.port(name, role, box, use)
    for name, role, box in p.labels:
        cell.label(name, role, box)
    cell.outline = p.outline
    return cell
