# ----------------------------------------------------------------------------
# device.py : multi-finger MOSFET with strapped diffusions and gates
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields, is_dataclass, replace

from yertime.layout import Box, LayoutError, centred

# diffusion, contact and poly contact spacing rule of each kind
KINDS = {
    "nfet": ("ndiff", "ndiff_contact", "licon.14"),
    "pfet": ("pdiff", "pdiff_contact", "licon.9 + psdm.5a"),
}
ENDS  = ("top", "bottom", "both")
DUMMY = "dummy"


@dataclass(frozen=True)
class Strap:
    local: Box
    metal: Box

    @property
    def x(self):
        return (self.local.left + self.local.right) // 2


@dataclass(frozen=True)
class Gate:
    name: str
    end: str
    fingers: tuple
    poly: Box
    local: Box
    metal: Box | None


@dataclass(frozen=True)
class Device:
    kind: str
    width: int
    length: int
    order: str
    dummies: tuple
    diffusion: Box
    fingers: tuple
    straps: tuple
    gates: tuple
    dummy_gates: tuple
    tracks: tuple
    well: Box | None
    outline: Box
    shapes: tuple

    def gate(self, name, end):
        for bar in self.gates:
            if bar.name == name and bar.end == end:
                return bar
        raise LayoutError(f"device has no gate bar {name} at the {end}")

    def moved(self, dx, dy):
        return moved(self, dx, dy)

    def paint(self, cell):
        for layer, box in self.shapes:
            cell.paint(layer, box)


def moved(value, dx, dy):
    """Shift every box of a plan, held in fields and tuples, by dx and dy."""
    if isinstance(value, Box):
        return value.moved(dx, dy)
    if isinstance(value, tuple):
        return tuple(moved(item, dx, dy) for item in value)
    if is_dataclass(value):
        return replace(value, **{item.name: moved(getattr(value, item.name), dx, dy) for item in fields(value)})
    return value


def up(value, grid):
    return -(-value // grid) * grid


def down(value, grid):
    return value // grid * grid


def stretched(low, high, least, grid):
    """Widen low..high about its middle to at least least."""
    short = least - (high - low)
    if short <= 0:
        return low, high
    below = up(short // 2, grid)
    return low - below, high + up(short - below, grid)


def row(low, high, size, spacing, grid):
    """Centres of as many squares as fit between low and high, centred."""
    pitch = size + spacing
    count = max(0, (high - low + spacing) // pitch)
    first = low + down((high - low - (count * pitch - spacing)) // 2, grid)
    return [first + size // 2 + index * pitch for index in range(count)]


def bounding(boxes):
    boxes = list(boxes)
    return Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
               max(box.right for box in boxes), max(box.top for box in boxes))


def check_size(kit, name, value, least):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"device {name} {value!r} is not a whole number of nm")
    if value % kit.GRID:
        raise LayoutError(f"device {name} {value} nm is off the {kit.GRID} nm grid")
    if value < least:
        raise LayoutError(f"device {name} {value} nm is under the least {name} of {kit.NAME}, {least} nm")


def plan(kit, kind, width, length, order="G", ends=None, dummies=(0, 0), dummy_end="bottom", joins=(),
         pitch=None, slots=None):
    """Plan a device at its diffusion's lower left corner.

    order names the gate of each finger left to right, one letter a gate;
    ends gives the end of each gate's bar; dummies counts the dummy fingers
    at the left and right, whose gates are tied to the outer diffusion;
    joins lists the straps that each second-metal track joins, straps
    numbered 0 to the finger count from the left; slots gives the contact
    slot of each track, counted from the bottom or, if negative, from the
    top, by default the lowest in order; pitch sets the strap pitch, by
    default the least.
    """
    if kind not in KINDS:
        raise LayoutError(f"device kind {kind!r} is none of {', '.join(KINDS)}")
    check_size(kit, "width", width, kit.DEVICE_MIN_WIDTH)
    check_size(kit, "length", length, kit.DEVICE_MIN_LENGTH)
    if not order or not order.isalpha():
        raise LayoutError(f"finger order {order!r} must be one letter a finger")
    ends = dict(ends or {letter: "top" for letter in order})
    for letter in dict.fromkeys(order):
        if ends.get(letter) not in ENDS:
            raise LayoutError(f"gate {letter} ends at {ends.get(letter)!r}, not one of {', '.join(ENDS)}")
    left, right = dummies
    if not all(isinstance(count, int) and count >= 0 for count in dummies):
        raise LayoutError(f"dummy counts {dummies!r} must be whole numbers")
    if dummy_end not in ENDS[:2]:
        raise LayoutError(f"dummy gates end at {dummy_end!r}, not top or bottom")

    rule = kit.RULES
    grid = kit.GRID
    diffusion_role, contact_role, poly_contact_rule = KINDS[kind]
    count = left + len(order) + right
    gates = (DUMMY,) * left + tuple(order) + (DUMMY,) * right

    # fingers and diffusion
    contact = rule["licon.1"]
    half = contact // 2
    gap = rule["licon.11"]
    least_pitch = length + 2 * gap + contact
    if pitch is None:
        pitch = least_pitch
    elif not isinstance(pitch, int) or isinstance(pitch, bool) or pitch < least_pitch:
        raise LayoutError(f"strap pitch {pitch!r} is under the least pitch of {least_pitch} nm")
    elif (pitch - least_pitch) % (2 * grid):
        raise LayoutError(f"strap pitch {pitch} nm does not centre the fingers on the {grid} nm grid")
    gap += (pitch - least_pitch) // 2
    end = max(rule["poly.7"], gap + contact + rule["licon.5a"])
    diffusion = Box(0, 0, 2 * end + count * length + (count - 1) * (pitch - length), width)
    finger_left = [end + index * pitch for index in range(count)]
    finger_centre = [x + down(length // 2, grid) for x in finger_left]
    strap_x = [end - gap - half + index * pitch for index in range(count + 1)]

    # diffusion contacts in one column a strap
    contact_y = row(rule["licon.5c"], width - rule["licon.5c"], contact, rule["licon.2"], grid)
    local_bottom, local_top = stretched(contact_y[0] - half - rule["li.5"], contact_y[-1] + half + rule["li.5"],
                                        up(-(-rule["li.6"] // contact), grid), grid)

    # slots for local contacts and track vias
    mcon = rule["mcon.1"]
    mcon_half = mcon // 2
    slot_y = row(local_bottom, local_top, mcon, rule["ct.2"], grid)
    if len(slot_y) < len(joins) + 1:
        raise LayoutError(f"a finger {width} nm wide holds {len(slot_y)} contact slots, "
                          f"{len(joins)} tracks and a local contact need {len(joins) + 1}")
    slots = tuple(range(len(joins))) if slots is None else tuple(slots)
    if (len(slots) != len(joins) or not all(-len(slot_y) <= slot < len(slot_y) for slot in slots)
            or len({slot % len(slot_y) for slot in slots}) != len(slots)):
        raise LayoutError(f"slots {slots!r} must name one distinct slot of {len(slot_y)}, counted from the "
                          f"bottom or, if negative, from the top, for each of {len(joins)} tracks")
    slots = tuple(slot % len(slot_y) for slot in slots)
    track_y = [slot_y[slot] for slot in slots]
    local_contact_y = [y for index, y in enumerate(slot_y) if index not in slots]

    # first metal straps
    via_half = rule["via.1a + 2 * via.4a"] // 2
    via_end = rule["via.5a"] - rule["via.4a"]
    metal_half = max(mcon_half + rule["met1.4"], via_half)
    metal_low = [y - mcon_half - rule["m1.5"] for y in local_contact_y] + [y - via_half - via_end for y in track_y]
    metal_high = [y + mcon_half + rule["m1.5"] for y in local_contact_y] + [y + via_half + via_end for y in track_y]
    metal_bottom, metal_top = stretched(min(metal_low), max(metal_high),
                                        up(-(-rule["m1.6"] // (2 * metal_half)), grid), grid)

    shapes = [(diffusion_role, diffusion)]
    straps = []
    for x in strap_x:
        local = Box(x - half, local_bottom, x + half, local_top)
        metal = Box(x - metal_half, metal_bottom, x + metal_half, metal_top)
        straps.append(Strap(local, metal))
        shapes += [(contact_role, centred(x, y, contact, contact)) for y in contact_y]
        shapes += [("local_interconnect", local), ("first_metal", metal)]
        shapes += [("local_contact", centred(x, y, mcon, mcon)) for y in local_contact_y]

    # gate bars, one line of poly contacts at each end
    pad_half = half + rule["licon.8"]
    gate_metal_half = mcon_half + rule["met1.4"]
    groups = {"top": [], "bottom": []}
    for letter in dict.fromkeys(order):
        indices = tuple(index for index, name in enumerate(gates) if name == letter)
        for side in ("top", "bottom"):
            if ends[letter] in (side, "both"):
                groups[side].append((letter, indices))
    if left:
        groups[dummy_end].append((DUMMY, tuple(range(left))))
    if right:
        groups[dummy_end].append((DUMMY, tuple(range(count - right, count))))

    bars, dummy_bars = [], []
    reach = {}
    for side, members in groups.items():
        if not members:
            continue
        joined = {index for _, indices in members for index in indices}
        local_beyond = local_top - width if side == "top" else -local_bottom
        metal_beyond = metal_top - width if side == "top" else -metal_bottom
        near = max(rule[poly_contact_rule] + half,
                   local_beyond + rule["li.3"] + half,
                   metal_beyond + rule["m1.2"] + gate_metal_half)
        if len(joined) < count:
            near = max(near, rule["poly.8"] + rule["poly.2"] + pad_half)
        near = up(near, grid)
        y = width + near if side == "top" else -near
        side_bars = []
        for name, indices in members:
            # Space the poly contacts at their least pitch along the bar, not
            # one a finger, so that the nitride cuts Magic draws around them
            # always merge.
            centres = [finger_centre[index] for index in indices]
            contact_x = row(centres[0] - half, centres[-1] + half, contact, rule["licon.2"], grid)
            poly = Box(min(finger_left[indices[0]], contact_x[0] - half - rule["licon.8a"]), y - pad_half,
                       max(finger_left[indices[-1]] + length, contact_x[-1] + half + rule["licon.8a"]),
                       y + pad_half)
            local = Box(contact_x[0] - half - rule["li.5"], y - half, contact_x[-1] + half + rule["li.5"], y + half)
            metal = None
            shapes.append(("poly", poly))
            shapes += [("poly_contact", centred(x, y, contact, contact)) for x in contact_x]
            shapes.append(("local_interconnect", local))
            if name != DUMMY:
                metal_x = row(local.left, local.right, mcon, rule["ct.2"], grid)
                low, high = stretched(metal_x[0] - mcon_half - rule["m1.5"], metal_x[-1] + mcon_half + rule["m1.5"],
                                      up(-(-rule["m1.6"] // (2 * gate_metal_half)), grid), grid)
                metal = Box(low, y - gate_metal_half, high, y + gate_metal_half)
                shapes += [("local_contact", centred(x, y, mcon, mcon)) for x in metal_x]
                shapes.append(("first_metal", metal))
            bar = Gate(name, side, indices, poly, local, metal)
            side_bars.append(bar)
            (dummy_bars if name == DUMMY else bars).append(bar)
            for index in indices:
                reach[index, side] = poly.top if side == "top" else poly.bottom

        # bars of one end must clear each other
        side_bars.sort(key=lambda bar: bar.poly.left)
        for one, other in zip(side_bars, side_bars[1:]):
            clear = (other.poly.left - one.poly.right >= rule["poly.2"]
                     and other.local.left - one.local.right >= rule["li.3"]
                     and (one.metal is None or other.metal is None
                          or other.metal.left - one.metal.right >= rule["m1.2"]))
            if not clear:
                raise LayoutError(f"gate bars {one.name} and {other.name} at the {side} are too close "
                                  f"for fingers {length} nm long")

    # fingers, from bar to bar or to the end caps
    fingers = []
    for index, x in enumerate(finger_left):
        finger = Box(x, reach.get((index, "bottom"), -rule["poly.8"]),
                     x + length, reach.get((index, "top"), width + rule["poly.8"]))
        fingers.append(finger)
        shapes.append(("poly", finger))

    # dummy gates tied to the outer diffusion beside them
    for bar in dummy_bars:
        outer = straps[0 if bar.fingers[0] == 0 else count].local
        if bar.end == "top":
            shapes.append(("local_interconnect", Box(outer.left, outer.bottom, outer.right, bar.local.top)))
        else:
            shapes.append(("local_interconnect", Box(outer.left, bar.local.bottom, outer.right, outer.top)))
        shapes.append(("local_interconnect", Box(min(outer.left, bar.local.left), bar.local.bottom,
                                                 max(outer.right, bar.local.right), bar.local.top)))

    # second metal tracks across the straps
    tracks = []
    joined_straps = [index for indices in joins for index in indices]
    if len(set(joined_straps)) != len(joined_straps) or not all(0 <= index <= count for index in joined_straps):
        raise LayoutError(f"joins {joins!r} must name each strap 0 to {count} at most once")
    pad_half_x = rule["via.1a_a"] // 2 + rule["m2.5"]
    for indices, y in zip(joins, track_y):
        xs = sorted(strap_x[index] for index in indices)
        for x in xs:
            shapes.append(("first_via", centred(x, y, 2 * via_half, 2 * via_half)))
            shapes.append(("second_metal", Box(x - pad_half_x, y - via_half, x + pad_half_x, y + via_half)))
        for x, next_x in zip(xs, xs[1:]):
            if next_x - x - 2 * pad_half_x < rule["m2.2"]:
                shapes.append(("second_metal", Box(x, y - via_half, next_x, y + via_half)))
        wire = Box(xs[0] - pad_half_x, y - rule["m2.1"] // 2, xs[-1] + pad_half_x, y + rule["m2.1"] // 2)
        shapes.append(("second_metal", wire))
        tracks.append(wire)

    well = None
    if kind == "pfet":
        enclosure = rule["diff/tap.8"]
        low_x, high_x = stretched(-enclosure, diffusion.right + enclosure, rule["nwell.1"], grid)
        low_y, high_y = stretched(-enclosure, width + enclosure, rule["nwell.1"], grid)
        well = Box(low_x, low_y, high_x, high_y)
        shapes.append(("nwell", well))

    return Device(kind=kind, width=width, length=length, order=order, dummies=(left, right),
                  diffusion=diffusion, fingers=tuple(fingers), straps=tuple(straps), gates=tuple(bars),
                  dummy_gates=tuple(dummy_bars), tracks=tuple(tracks), well=well,
                  outline=bounding(box for _, box in shapes), shapes=tuple(shapes))


def transposed(value):
    """Swap x and y of every box of a plan, so that its fingers run along x."""
    if isinstance(value, Box):
        return Box(value.bottom, value.left, value.top, value.right)
    if isinstance(value, tuple):
        return tuple(transposed(item) for item in value)
    if is_dataclass(value):
        return replace(value, **{item.name: transposed(getattr(value, item.name)) for item in fields(value)})
    return value
