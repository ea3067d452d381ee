# ----------------------------------------------------------------------------
# guard_ring.py : each device of a listed cell in its ring
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from yertime.checks import CheckError, gds, over_cells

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


def run(names, folder, layers):
    names = list(dict.fromkeys(names))
    if not names:
        return [f"{NAME}: no cells to check"], 1

    def read(name):
        layout, cell = gds.read_cell(Path(folder, f"{name}.gds"), name)
        return check_cell(layout, cell, layers)

    return over_cells(NAME, names, read, "cell", "device")
