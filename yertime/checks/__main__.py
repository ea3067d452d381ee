# ----------------------------------------------------------------------------
# __main__.py : command line of the own layout checks
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

from yertime import kits
from yertime.checks import CheckError, layers

CHECKS = ("guard_ring", "edge_dummies")


def load_check(name):
    try:
        return importlib.import_module(f"yertime.checks.{name}")
    except ModuleNotFoundError as error:
        if not (error.name or "").startswith("klayout"):
            raise
        raise CheckError(f"{name} cannot run: the Python package klayout is not installed ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.checks")
    parser.add_argument("check", choices=CHECKS)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds-folder")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_intermixed_args(argv)

    try:
        kit   = kits.load(arguments.kit)
        table = layers.kit_layers(kit.NAME)
    except (kits.UnknownKit, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        check = load_check(arguments.check)
        names = arguments.cells or check.listed_cells(kit.NAME)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.gds_folder or Path("build", kit.NAME, "gds"))
    # guard_ring reads the layer table of the kit, edge_dummies its name
    inputs = table if arguments.check == "guard_ring" else kit.NAME
    lines, status = check.run(names, folder, inputs)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
