# ----------------------------------------------------------------------------
# guard_ring.py : closed ring of substrate or well taps
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from yertime.layout import Box, Cell, LayoutError, centred
from yertime.layout.device import bounding, moved, row

PORTS = ("VSS",)

# tap, tap contact and well enclosure rule of each ring
TAPS = {
    "ptap": ("ptap", "ptap_contact", None),
    "ntap": ("ntap", "ntap_contact", "diff/tap.10"),
}


@dataclass(frozen=True)
class Ring:
    tap: str
    opening: Box
    local: tuple      # bottom, right, top, left
    metal: tuple      # bottom, right, top, left
    well: Box | None
    outline: Box
    shapes: tuple

    def moved(self, dx, dy):
        return moved(self, dx, dy)

    def paint(self, cell):
        for layer, box in self.shapes:
            cell.paint(layer, box)


def plan(kit, opening, tap="ptap"):
    """Plan a ring whose taps, straps and well lie wholly outside opening."""
    if tap not in TAPS:
        raise LayoutError(f"ring tap {tap!r} is none of {', '.join(TAPS)}")
    rule = kit.RULES
    grid = kit.GRID
    tap_role, contact_role, well_rule = TAPS[tap]
    contact = rule["licon.1"]
    half = contact // 2
    width = contact + 2 * rule["licon.5a"]
    centre = width // 2
    metal_half = rule["mcon.1"] // 2 + rule["met1.4"]
    o = opening

    # tap strips, the left and right ones over the corners
    strips = (Box(o.left - width, o.bottom - width, o.left, o.top + width),
              Box(o.right, o.bottom - width, o.right + width, o.top + width),
              Box(o.left, o.bottom - width, o.right, o.bottom),
              Box(o.left, o.top, o.right, o.top + width))

    # centre lines: bottom, right, top, left
    left, right = o.left - centre, o.right + centre
    bottom, top = o.bottom - centre, o.top + centre

    def frame(size):
        return (Box(left - size, bottom - size, right + size, bottom + size),
                Box(right - size, bottom - size, right + size, top + size),
                Box(left - size, top - size, right + size, top + size),
                Box(left - size, bottom - size, left + size, top + size))

    local, metal = frame(half), frame(metal_half)

    # contacts clear of the corners, where two sides' contacts meet
    def squares(size, spacing):
        clear = spacing - (centre - size // 2)
        along_x = row(o.left + clear, o.right - clear, size, spacing, grid)
        along_y = row(o.bottom + clear, o.top - clear, size, spacing, grid)
        if not along_x or not along_y:
            raise LayoutError(f"ring opening {o.width} x {o.height} nm holds no contact on a side")
        centres = [(x, y) for x in along_x for y in (bottom, top)] + [(x, y) for y in along_y for x in (left, right)]
        return [centred(x, y, size, size) for x, y in centres]

    shapes = [(tap_role, strip) for strip in strips]
    shapes += [(contact_role, box) for box in squares(contact, rule["licon.2"])]
    shapes += [("local_interconnect", box) for box in local]
    shapes += [("local_contact", box) for box in squares(rule["mcon.1"], rule["ct.2"])]
    shapes += [("first_metal", box) for box in metal]

    well = None
    if well_rule:
        enclosure = rule[well_rule]
        well = Box(o.left - width - enclosure, o.bottom - width - enclosure,
                   o.right + width + enclosure, o.top + width + enclosure)
        shapes.insert(0, ("nwell", well))
    return Ring(tap=tap, opening=opening, local=local, metal=metal, well=well,
                outline=bounding(box for _, box in shapes), shapes=tuple(shapes))


def guard_ring(cell, kit, opening, tap="ptap"):
    """Paint a ring around opening into cell and return its outer outline."""
    ring = plan(kit, opening, tap)
    ring.paint(cell)
    return ring.outline


def around(kit, placed, tap="ptap"):
    """Ring a planned device at the diffusion spacing, and move both so that
    the ring's outer corner lies at the origin."""
    clear = kit.RULES["diff/tap.3"]
    o = placed.outline
    ring = plan(kit, Box(o.left - clear, o.bottom - clear, o.right + clear, o.top + clear), tap)
    dx, dy = -ring.outline.left, -ring.outline.bottom
    return placed.moved(dx, dy), ring.moved(dx, dy)


# ----------------------------------------------------------------------------
# Lone ring cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    ring: Ring
    label: Box
    outline: Box


def cell_plan(kit, sizes):
    table = sizes["guard_ring"]
    ring = plan(kit, Box(0, 0, table["inner_width"], table["inner_height"]))
    ring = ring.moved(-ring.outline.left, -ring.outline.bottom)
    return Plan(ring=ring, label=ring.metal[0], outline=ring.outline)


def layout(kit, sizes):
    p = cell_plan(kit, sizes)
    cell = Cell("guard_ring", grid=kit.GRID, order=PORTS)
    p.ring.paint(cell)
    cell.port("VSS", "first_metal", p.label, use="ground")
    cell.outline = p.outline
    return cell
