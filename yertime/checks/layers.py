# ----------------------------------------------------------------------------
# layers.py : GDS layer numbers of each kit
# ----------------------------------------------------------------------------

from typing import NamedTuple

from yertime.checks import CheckError


class Layer(NamedTuple):
    name: str
    layer: int
    datatype: int

    def __str__(self):
        return f"{self.name} {self.layer}/{self.datatype}"


# drawing layers as Magic writes them, named as the kit names them
GDS_LAYERS = {
    "sky130": {
        "nwell":     Layer("nwell", 64, 20),
        "diffusion": Layer("diff",  65, 20),
        "tap":       Layer("tap",   65, 44),
        "poly":      Layer("poly",  66, 20),
        "n_implant": Layer("nsdm",  93, 44),
        "p_implant": Layer("psdm",  94, 20),
    },
}

# cell boundary that Magic writes from the FIXED_BBOX property of a cell
BOUNDARY_LAYERS = {
    "sky130": Layer("prBoundary", 235, 4),
}


def kit_layers(kit_name):
    try:
        return GDS_LAYERS[kit_name]
    except KeyError:
        raise CheckError(f"no GDS layer table for kit '{kit_name}': the known kits are "
                         f"{', '.join(GDS_LAYERS)}") from None


def boundary_layer(kit_name):
    try:
        return BOUNDARY_LAYERS[kit_name]
    except KeyError:
        raise CheckError(f"no boundary layer for kit '{kit_name}': the known kits are "
                         f"{', '.join(BOUNDARY_LAYERS)}") from None
