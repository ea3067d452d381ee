# ----------------------------------------------------------------------------
# __init__.py : shapes in nm and the Magic Tcl writer
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for value in (self.left, self.bottom, self.right, self.top):
            if not isinstance(value, int):
                raise LayoutError(f"coordinate {value!r} is not a whole number of nm")
        if self.right <= self.left or self.top <= self.bottom:
            raise LayoutError(f"empty box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def mirror_x(self, axis):
        return Box(2 * axis - self.right, self.bottom, 2 * axis - self.left, self.top)

    def mirror_y(self, axis):
        return Box(self.left, 2 * axis - self.top, self.right, 2 * axis - self.bottom)

    def rotate_180(self, center_x, center_y):
        return self.mirror_x(center_x).mirror_y(center_y)


def centred(x, y, width, height):
    if width % 2 or height % 2:
        raise LayoutError(f"a centred box needs even sizes, not {width} x {height}")
    return Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


@dataclass
class Port:
    name: str
    layer: str
    box: Box
    use: str = "signal"


@dataclass
class Label:
    name: str
    layer: str
    box: Box


@dataclass
class Instance:
    cell: "Cell"
    name: str
    x: int
    y: int
    flip_x: bool
    flip_y: bool


@dataclass
class Cell:
    name: str
    grid: int = 5
    paints: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    outline: Box | None = None
    order: tuple = ()
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def _on_grid(self, box):
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.grid:
                raise LayoutError(f"{self.name}: {box} is off the {self.grid} nm grid")

    def paint(self, layer, box):
        self._on_grid(box)
        self.paints.append((layer, box))

    def port(self, name, layer, box, use="signal"):
        self._on_grid(box)
        if any(port.name == name and port.use != use for port in self.ports):
            raise LayoutError(f"{self.name}: port {name} labelled with two uses")
        self.ports.append(Port(name, layer, box, use))

    def label(self, name, layer, box):
        """Name an inner net, so that benches can probe it after extraction."""
        self._on_grid(box)
        if any(port.name == name for port in self.ports):
            raise LayoutError(f"{self.name}: {name} is a port, not an inner net")
        self.labels.append(Label(name, layer, box))

    def port_names(self):
        labelled = list(dict.fromkeys(port.name for port in self.ports))
        if not self.order:
            return labelled
        unlabelled = [name for name in self.order if name not in labelled]
        undeclared = [name for name in labelled if name not in self.order]
        if unlabelled or undeclared or len(set(self.order)) != len(self.order):
            raise LayoutError(f"{self.name}: declared ports {' '.join(self.order)} differ from the labelled "
                              f"ones (unlabelled: {' '.join(unlabelled) or 'none'}, "
                              f"undeclared: {' '.join(undeclared) or 'none'})")
        return list(self.order)

    def layers(self):
        return sorted({layer for layer, _ in self.paints})

    def shapes(self, layer):
        return [box for name, box in self.paints if name == layer]

    def place(self, other, x, y, flip_x=False, flip_y=False):
        """Copy the shapes of other, flipped within its outline, with its outline's corner at (x, y)."""
        moved = placement(other, x, y, flip_x, flip_y)
        for layer, box in other.paints:
            self.paint(layer, moved(box))
        return moved

    def instance(self, other, x, y, flip_x=False, flip_y=False, name=None):
        """Place other as a subcell, flipped within its outline, with its outline's corner at (x, y)."""
        moved = placement(other, x, y, flip_x, flip_y)
        if other.name == self.name:
            raise LayoutError(f"{self.name} cannot hold itself")
        name = name or f"x{len(self.instances)}"
        if any(instance.name == name for instance in self.instances):
            raise LayoutError(f"{self.name}: two instances named {name}")
        self.instances.append(Instance(other, name, x, y, flip_x, flip_y))
        return moved

    def subcells(self):
        # every cell below this one, each once, leaves first
        found = {}
        for instance in self.instances:
            for below in instance.cell.subcells() + [instance.cell]:
                known = found.setdefault(below.name, below)
                if known is not below and content(known) != content(below):
                    raise LayoutError(f"{self.name}: two different cells named {below.name}")
        return list(found.values())


def content(cell):
    return (cell.paints, [(port.name, port.layer, port.box) for port in cell.ports],
            [(instance.cell.name, instance.x, instance.y, instance.flip_x, instance.flip_y)
             for instance in cell.instances])


def placement(other, x, y, flip_x, flip_y):
    # box of other as it lands in the parent
    if other.outline is None:
        raise LayoutError(f"{other.name} has no outline to place by")
    frame = other.outline
    span_x, span_y = frame.left + frame.right, frame.bottom + frame.top

    def moved(box):
        if flip_x:
            box = Box(span_x - box.right, box.bottom, span_x - box.left, box.top)
        if flip_y:
            box = Box(box.left, span_y - box.top, box.right, span_y - box.bottom)
        return Box(box.left - frame.left + x, box.bottom - frame.bottom + y,
                   box.right - frame.left + x, box.top - frame.bottom + y)

    return moved


def um(value):
    return f"{value / 1000:.3f}um"


def box_command(box):
    return f"box {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"


# Magic and Tcl report these and carry on, or stop the script, with exit code 0
MAGIC_ERROR = re.compile(r"(?im)^.*(\berror\b|unrecognized layer|unknown layer|invalid command name|"
                         r"couldn't|can't|no such|not found|wrong # args).*$")
DONE        = "yertime: layout written"
LABEL_NAME  = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


def magic_layer(kit, role):
    try:
        return kit.LAYERS[role]
    except KeyError:
        raise LayoutError(f"role {role!r} has no layer in kit {kit.NAME}") from None


def label_layer(kit, role):
    if role not in kit.PORT_ROLES:
        raise LayoutError(f"role {role!r} is not a routing layer of kit {kit.NAME}, "
                          f"labels go on {', '.join(kit.PORT_ROLES)}")
    return magic_layer(kit, role)


def label_name(name):
    # Braces keep a bus index such as D[0] from running as a Tcl command.
    if not LABEL_NAME.fullmatch(name):
        raise LayoutError(f"label name {name!r} is not a net name")
    return "{" + name + "}"


def magic_tcl(cell, kit, mag_folder, gds_folder):
    lines = [
        "# " + "-" * 76,
        f"# {cell.name}.tcl : Magic script, generated by yertime.layout",
        "# " + "-" * 76,
        "",
        "drc off",
        "units internal",
        "snap internal",
        f"cellname rename (UNNAMED) {cell.name}",
        f"load {cell.name} -silent",
        "",
    ]
    for layer, box in cell.paints:
        lines += [box_command(box), f"paint {magic_layer(kit, layer)}"]
    # Search the build's folder alone, because the kit's libraries hold cells
    # of the same names (write_driver among them) that Magic would load first.
    if cell.instances:
        lines += ["", f"path search {{{mag_folder}}}"]
    for instance in cell.instances:
        lines += instance_commands(instance)
    lines.append("")
    index = {name: number for number, name in enumerate(cell.port_names(), start=1)}
    for port in cell.ports:
        # A label over a subcell's shape only names its net with paint of its own beneath.
        if cell.instances:
            lines += [box_command(port.box), f"paint {label_layer(kit, port.layer)}"]
        lines += [box_command(port.box), f"label {label_name(port.name)} c {label_layer(kit, port.layer)}",
                  "select area label", f"port make {index[port.name]}", f"port use {port.use}",
                  "port class bidirectional", "select clear"]
    if cell.labels:
        lines.append("")
    for label in cell.labels:
        lines += [box_command(label.box), f"label {label_name(label.name)} c {label_layer(kit, label.layer)}"]
    if cell.outline:
        box = cell.outline
        lines += ["", f"property FIXED_BBOX \"{box.left / 5:g} {box.bottom / 5:g} {box.right / 5:g} {box.top / 5:g}\""]
    lines += [
        "",
        f"cd {mag_folder}",
        f"save {cell.name}",
        f"gds write {Path(gds_folder, cell.name)}.gds",
        f"puts \"{DONE}\"",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


ORIENTATION = {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}


def instance_commands(instance):
    # the outline corner that lands lower left goes to (x, y)
    frame = instance.cell.outline
    corner_x = frame.right if instance.flip_x else frame.left
    corner_y = frame.top if instance.flip_y else frame.bottom
    return [
        f"box {um(instance.x)} {um(instance.y)} {um(instance.x)} {um(instance.y)}",
        f"getcell {instance.cell.name} {ORIENTATION[instance.flip_x, instance.flip_y]} "
        f"child {um(corner_x)} {um(corner_y)} parent {um(instance.x)} {um(instance.y)}",
        f"identify {instance.name}",
    ]


def build(cell, kit, build_root):
    """Write the views of cell and, first, of every subcell below it."""
    for below in cell.subcells():
        build_one(below, kit, build_root)
    return build_one(cell, kit, build_root)


def build_one(cell, kit, build_root):
    build_root = Path(build_root)
    folders = {name: build_root / name for name in ("tcl", "mag", "gds", "magic")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    script = folders["tcl"] / f"{cell.name}.tcl"
    script.write_text(magic_tcl(cell, kit, folders["mag"].resolve(), folders["gds"].resolve()))
    mag = folders["mag"] / f"{cell.name}.mag"
    gds = folders["gds"] / f"{cell.name}.gds"

    # A failed run must leave no views, neither its own nor those of the run before.
    mag.unlink(missing_ok=True)
    gds.unlink(missing_ok=True)
    run_folder = folders["magic"] / cell.name
    run_folder.mkdir(exist_ok=True)
    try:
        run_magic(script.resolve(), kit, run_folder)
    except LayoutError:
        mag.unlink(missing_ok=True)
        gds.unlink(missing_ok=True)
        raise
    if not gds.exists():
        raise LayoutError(f"Magic wrote no {gds}; see {run_folder}/magic.log")
    return gds


def log_errors(text):
    return [match[0].strip()[:200] for match in MAGIC_ERROR.finditer(text)]


def run_magic(script, kit, folder):
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]
    log_path = Path(folder, "magic.log")
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=dict(os.environ), timeout=600)
    if done.returncode:
        raise LayoutError(f"Magic stopped with code {done.returncode}; see {log_path}")
    text = log_path.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        raise LayoutError(f"Magic reported: {'; '.join(errors[:3])}; see {log_path}")
    if DONE not in text.splitlines():
        raise LayoutError(f"Magic stopped before the end of the script; see {log_path}")
