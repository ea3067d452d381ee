# ----------------------------------------------------------------------------
# __main__.py : command line of the build
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from yertime import cells, kits, layout
from yertime.kits import sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime")
    parser.add_argument("command", choices=("layout", "kit"))
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_intermixed_args(argv)

    try:
        kit = kits.load(arguments.kit)
    except kits.UnknownKit as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    root = Path(arguments.build) / kit.NAME

    if arguments.command == "kit":
        print(sizes.write_kit_tcl(kit.NAME, root / "kit.tcl"))
        return 0

    table = sizes.load(kit.NAME)
    for name in arguments.cells or cells.cell_names(kit.NAME):
        print(layout.build(cells.draw(kit, name, table), kit, root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
