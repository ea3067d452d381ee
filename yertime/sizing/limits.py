# ----------------------------------------------------------------------------
# limits.py : corners, supplies and margins from the limits file
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from yertime import kits

ROOT = Path(__file__).resolve().parents[2]

# rows of the limits file, and the headroom the search keeps over them
READ_ROW      = "read_snm"
WRITE_ROW     = "write_margin"
MARGIN_FACTOR = 1.2

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float


@dataclass(frozen=True)
class Point:
    corner: Corner
    supply: float

    def label(self):
        return f"{self.corner.name} {self.supply:.2f} V"


@dataclass(frozen=True)
class Specification:
    read_limit_mv:  float
    write_limit_mv: float
    read_points:    tuple
    write_points:   tuple
    corners:        tuple

    @property
    def read_required_mv(self):
        return MARGIN_FACTOR * self.read_limit_mv

    @property
    def write_required_mv(self):
        return MARGIN_FACTOR * self.write_limit_mv

    @property
    def points(self):
        # corners in file order, supplies ascending
        wanted = set(self.read_points) | set(self.write_points)
        return tuple(sorted(wanted, key=lambda point: (self.corners.index(point.corner), point.supply)))


def limits_path(kit_name):
    return ROOT / "signoff" / f"sram_{kit_name}.limits.toml"


def row_points(row, corners, path):
    # the row's corners and supplies
    supplies = row.get("at", {}).get("vdd")
    if supplies is None:
        raise SpecificationError(f"{path}: row {row['name']} gives no supplies in at.vdd")
    if not isinstance(supplies, list):
        supplies = [supplies]
    named = row.get("corners")
    chosen = [corner for corner in corners if named is None or corner.name in named]
    if not chosen:
        raise SpecificationError(f"{path}: row {row['name']} names no known corner")
    return tuple(Point(corner, float(supply)) for corner in chosen for supply in supplies)


def load(kit_name, path=None):
    kits.load(kit_name)
    path = Path(path) if path else limits_path(kit_name)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"{path}: {error}") from None

    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecificationError(f"{path}: corner {entry!r} lacks {error}") from None
        if corner.process not in PROCESSES:
            raise SpecificationError(
                f"{path}: corner {corner.name} has process {corner.process!r}, "
                f"not one of {', '.join(PROCESSES)}")
        corners.append(corner)
    if not corners:
        raise SpecificationError(f"{path}: no [[corner]] table")

    rows = {row.get("name"): row for row in table.get("spec", [])}
    for name in (READ_ROW, WRITE_ROW):
        if name not in rows or "min" not in rows[name]:
            raise SpecificationError(f"{path}: no row {name} with a min")
    return Specification(
        read_limit_mv  = float(rows[READ_ROW]["min"]),
        write_limit_mv = float(rows[WRITE_ROW]["min"]),
        read_points    = row_points(rows[READ_ROW], corners, path),
        write_points   = row_points(rows[WRITE_ROW], corners, path),
        corners        = tuple(corners),
    )
