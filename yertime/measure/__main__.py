# ----------------------------------------------------------------------------
# __main__.py : post scripts of the sign-off benches
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from yertime.measure import MeasureError, butterfly, write
from yertime.measure.curves import supply
from yertime.measure.table import read_table


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    return Path(folder), supply(vdd)


def figure(path, name, measure, *arguments):
    try:
        return 1000 * measure(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {name}: {error}") from None


def snm(folder, vdd):
    # forced, read A, read B, hold A, hold B
    path = folder / "snm.txt"
    table = read_table(path, 5)
    forced = table[:, 0]
    return {
        "read_snm_mv": figure(path, "read curves", butterfly.snm,
                              forced, table[:, 1], table[:, 2], vdd),
        "hold_snm_mv": figure(path, "hold curves", butterfly.snm,
                              forced, table[:, 3], table[:, 4], vdd),
    }


def write_margin(folder, vdd):
    # bitline, q, qb
    path = folder / "write_margin.txt"
    table = read_table(path, 3)
    return {
        "margin_mv": figure(path, "write sweep", write.write_trip,
                            table[:, 0], table[:, 1], table[:, 2], vdd),
    }


COMMANDS = {"snm": snm, "write_margin": write_margin}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) != 1 or argv[0] not in COMMANDS:
            raise MeasureError(
                f"expected one subcommand of {', '.join(COMMANDS)}, "
                f"got {' '.join(argv) or 'none'}")
        figures = COMMANDS[argv[0]](*environment())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
