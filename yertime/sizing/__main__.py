# ----------------------------------------------------------------------------
# __main__.py : command line of the bitcell sizing search
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from yertime import kits
from yertime.measure import MeasureError
from yertime.sizing import limits, record, search
from yertime.sizing.deck import SizingError

COMMAND = "python -m yertime.sizing --kit {kit}"


def notes(result, found):
    read, read_point, _ = result.least_read()
    write, write_point, _ = result.least_write()
    times = found.times
    return [
        f"Chosen from {found.total} candidates at {len(found.specification.points)} corner and supply points.",
        f"Least read SNM {read:.1f} mV at {read_point.label()}, "
        f"required {found.specification.read_required_mv:g} mV.",
        f"Least write margin {write:.1f} mV at {write_point.label()}, "
        f"required {found.specification.write_required_mv:g} mV.",
        f"Cell ratio {search.cell_ratio(result.bitcell):.2f}, "
        f"pull-up ratio {search.pull_up_ratio(result.bitcell):.2f}, area {result.area:.3f} um2.",
        f"Search time {times['total']:.0f} s on {len(os.sched_getaffinity(0))} cores.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.sizing")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    try:
        kits.load(arguments.kit)
    except kits.UnknownKit as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        found = search.run_search(arguments.kit, arguments.build)
    except (SizingError, MeasureError, limits.SpecificationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in search.short_list_lines(found):
        print(line)
    chosen = found.chosen
    command = COMMAND.format(kit=arguments.kit)
    path = record.write_sizes(arguments.kit, dict(chosen.bitcell), notes(chosen, found), command)
    print(f"chosen: {chosen.candidate.label()}, nm")
    for line in notes(chosen, found):
        print(line)
    print("phase times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in found.times.items()))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
