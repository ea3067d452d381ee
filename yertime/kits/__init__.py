# ----------------------------------------------------------------------------
# __init__.py : kit registry
# ----------------------------------------------------------------------------

import importlib

KNOWN = ("sky130",)


class UnknownKit(ValueError):
    pass


def load(name):
    if name not in KNOWN:
        raise UnknownKit(f"unknown kit '{name}': the known kits are {', '.join(KNOWN)}")
    return importlib.import_module(f"yertime.kits.{name}")
