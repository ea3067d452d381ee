# ----------------------------------------------------------------------------
# sky130.py : SKY130 layers, rules and devices
# ----------------------------------------------------------------------------

import os
from pathlib import Path

NAME   = "sky130"
SUPPLY = 1.8
GRID   = 5

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# least drawn width and length of the 1.8 V devices, nm
DEVICE_MIN_WIDTH  = 420
DEVICE_MIN_LENGTH = 150

# ----------------------------------------------------------------------------
# Magic layers of each role
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":              "nwell",
    "ndiff":              "ndiff",
    "pdiff":              "pdiff",
    "ptap":               "psubdiff",
    "ntap":               "nsubdiff",
    "poly":               "poly",
    "ndiff_contact":      "ndc",
    "pdiff_contact":      "pdc",
    "ptap_contact":       "psc",
    "ntap_contact":       "nsc",
    "poly_contact":       "pc",
    "local_interconnect": "locali",
    "local_contact":      "mcon",
    "first_metal":        "metal1",
    "first_via":          "via",
    "second_metal":       "metal2",
    "second_via":         "via2",
    "third_metal":        "metal3",
    "third_via":          "via3",
    "fourth_metal":       "metal4",
}

# roles that carry labels
PORT_ROLES = ("local_interconnect", "first_metal", "second_metal", "third_metal", "fourth_metal")

# ----------------------------------------------------------------------------
# Design rules, nm, named as the kit names them
# ----------------------------------------------------------------------------
RULES = {
    "diff/tap.1":  150,   # diffusion width
    "diff/tap.3":  270,   # diffusion spacing, also nFET to P-tap
    "diff/tap.8":  180,   # nwell enclosure of P-diffusion
    "diff/tap.9":  340,   # N-diffusion spacing to nwell
    "diff/tap.10": 180,   # nwell enclosure of N-tap
    "diff/tap.11": 130,   # P-tap spacing to nwell
    "nwell.1":     840,   # nwell width
    "nwell.2a":   1270,   # nwell spacing
    "poly.1a":     150,   # poly width
    "poly.2":      210,   # poly spacing
    "poly.4":       75,   # poly spacing to diffusion
    "poly.7":      250,   # diffusion overhang of gate
    "poly.8":      130,   # poly overhang of gate
    "licon.1":     170,   # contact size
    "licon.2":     170,   # contact spacing
    "licon.5a":     40,   # diffusion enclosure of contact
    "licon.5c":     60,   # diffusion enclosure of contact, one direction
    "licon.7":     120,   # tap enclosure of tap contact, one direction
    "licon.8":      50,   # poly enclosure of poly contact
    "licon.8a":     80,   # poly enclosure of poly contact, one direction
    "licon.11":     55,   # diffusion contact to gate
    "licon.14":    190,   # poly contact to diffusion
    "licon.9 + psdm.5a": 235,   # poly contact to P-diffusion
    "li.1":        170,   # local interconnect width
    "li.3":        170,   # local interconnect spacing
    "li.5":         80,   # local interconnect enclosure of contact, one direction
    "li.6":      56100,   # local interconnect area, nm^2
    "mcon.1":      170,   # mcon size
    "ct.2":        190,   # mcon spacing
    "m1.1":        140,   # metal1 width
    "m1.2":        140,   # metal1 spacing
    "met1.4":       30,   # metal1 enclosure of mcon
    "m1.5":         60,   # metal1 enclosure of mcon, one direction
    "m1.6":      83000,   # metal1 area, nm^2
    "via.1a_a":    150,   # via size
    "via.2":       170,   # via spacing
    "via.4a":       55,   # metal1 enclosure of via
    "via.5a":       85,   # metal1 enclosure of via, one direction
    "via.1a + 2 * via.4a": 260,   # Magic via1 tile, cut and border
    "m2.1":        140,   # metal2 width
    "m2.2":        140,   # metal2 spacing
    "m2.4":         55,   # metal2 enclosure of via
    "m2.5":         85,   # metal2 enclosure of via, one direction
    "m2.6":      67600,   # metal2 area, nm^2
    "via2.1a + 2 * via2.4": 280,   # Magic via2 tile, cut and border
    "via2.4a - via2.4":      45,   # metal2 beyond the via2 tile, one direction
    "met3.4":       25,   # metal3 beyond the via2 tile, as Magic counts it
    "met3.1":       300,   # metal3 width
    "met3.2":       300,   # metal3 spacing
    "met3.6":    240000,   # metal3 area, nm^2
    "via3.1 + 2 * via3.4": 320,   # Magic via3 tile, cut and border
    "via3.5 - via3.4":      30,   # metal3 beyond the via3 tile, one direction
    "met4.3 - via3.4":       5,   # metal4 beyond the via3 tile
    "met4.1":       300,   # metal4 width
    "met4.2":       300,   # metal4 spacing
    "met4.4a":   240000,   # metal4 area, nm^2
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def magicrc():
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def model_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
