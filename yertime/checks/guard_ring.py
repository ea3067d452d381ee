# ----------------------------------------------------------------------------
# guard_ring.py : each device of a listed cell in its ring
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from yertime.checks import CheckError, gds

NAME = "guard_ring"
FLAG = "not enclosed by a closed"

# cells whose devices must each sit in a tap ring of their own type
RINGED = {
    "sky130": ("matched_pair", "current_mirror", "sense_amp"),
}

RING_OF = {
    "NMOS": "P-tap ring",
    "PMOS": "N-tap ring in n-well",
}


def listed_cells(kit_name):
    try:
        return RINGED[kit_name]
    except KeyError:
        raise CheckError(f"no list of ringed cells for kit '{kit_name}': the known kits are "
                         f"{', '.join(RINGED)}") from None


def device_type(island, shapes):
    n_plus   = island.not_(shapes["n_implant"]).is_empty() and island.and_(shapes["p_implant"]).is_empty()
    p_plus   = island.not_(shapes["p_implant"]).is_empty() and island.and_(shapes["n_implant"]).is_empty()
    in_well  = island.not_(shapes["nwell"]).is_empty()
    off_well = island.and_(shapes["nwell"]).is_empty()
    if n_plus and off_well:
        return "NMOS"
    if p_plus and in_well:
        return "PMOS"
    return None


def ring_openings(shapes):
    # openings of the closed tap rings of each type
    tap, nwell = shapes["tap"], shapes["nwell"]
    n_implant, p_implant = shapes["n_implant"], shapes["p_implant"]
    p_taps = tap.and_(p_implant).not_(n_implant).not_overlapping(nwell)
    n_taps = tap.and_(n_implant).not_(p_implant).inside(nwell)
    return {"NMOS": p_taps.holes(), "PMOS": n_taps.holes()}


def check_cell(layout, cell, layers):
    shapes  = {role: gds.region(layout, cell, layer) for role, layer in layers.items()}
    devices = shapes["diffusion"].overlapping(shapes["poly"])

    # Fail a listed cell without devices, because wrong layer numbers or an
    # empty cell would otherwise pass unseen.
    if devices.is_empty():
        raise CheckError(f"holds no MOS device (no {layers['poly']} over {layers['diffusion']})")

    openings = ring_openings(shapes)
    flags = []
    for polygon in sorted(devices.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        island = db.Region(polygon)
        kind   = device_type(island, shapes)
        where  = gds.location(polygon.bbox(), layout.dbu)
        if kind is None:
            flags.append(f"MOS at {where} of no known type, neither N+ off the n-well nor P+ in it")
        elif not island.not_inside(openings[kind]).is_empty():
            flags.append(f"{kind} at {where} {FLAG} {RING_OF[kind]}")
    return flags


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def run(names, folder, layers):
    names = list(dict.fromkeys(names))
    if not names:
        return [f"{NAME}: no cells to check"], 1

    lines = []
    flagged, unchecked, clean = 0, 0, 0
    for name in names:
        path = Path(folder, f"{name}.gds")
        try:
            layout, cell = gds.read_cell(path, name)
            flags = check_cell(layout, cell, layers)
        except CheckError as error:
            lines.append(f"{name}: {error}")
            unchecked += 1
            continue
        lines += [f"{name}: {flag}" for flag in flags]
        flagged += len(flags)
        clean += not flags

    if clean == len(names):
        lines.append(f"{NAME}: {count(clean, 'cell')} clean")
        return lines, 0
    lines.append(f"{NAME}: {count(flagged, 'device')} flagged, {count(unchecked, 'cell')} not checked, "
                 f"{clean} of {count(len(names), 'cell')} clean")
    return lines, 1
