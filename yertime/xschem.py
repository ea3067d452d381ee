# ----------------------------------------------------------------------------
# xschem.py : netlists of the xschem cells and benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from yertime import kits
from yertime.kits import sizes

ROOT    = Path(__file__).resolve().parents[1]
SOURCE  = ROOT / "xschem"
RCFILE  = SOURCE / "xschemrc"
TIMEOUT = 120

# the cell netlisted with its sizes as parameter names, for decks that alter them
PARAMETRIC = "bitcell"
SIZE_NAME  = re.compile(r"\{\w+\}")

# a tcleval() that fails leaves a lone '?' in the netlist
UNEVALUATED = re.compile(r"(?m)(^|\s)\?(\s|$)")
# xschem goes on and exits 0 after most of what it reports
REPORTED    = re.compile(r"(?i)\b(error|fatal|failed|not found|missing|unmatched|warning)\b")
ROUTINE     = ("Using run time directory", "Sourcing ", "Created ")


# a pin box of a symbol, with its name and, where given, its direction
SYMBOL_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)(?: dir=(\w+))?", re.MULTILINE)


def symbol_pins(path):
    """Centre and direction of each pin of an xschem symbol, in its order."""
    return [(name, round((float(x0) + float(x1)) / 2), round((float(y0) + float(y1)) / 2), direction)
            for x0, y0, x1, y1, name, direction in SYMBOL_PIN.findall(Path(path).read_text())]


# box symbol of a generated cell: pins 20 apart, body 60 on each side of x = 0
PIN_STEP  = 20
BODY_HALF = 60


def box_symbol(banner, ports, direction):
    """Text of a subcircuit symbol with its outputs down the right, VDD and VSS
    above and below and every other port down the left, pins in port order."""
    right = [port for port in ports if direction(port) == "out"]
    left = [port for port in ports if port not in right and port not in ("VDD", "VSS")]
    top = -BODY_HALF
    bottom = top + PIN_STEP * (len(left) + 1)
    lines = ["v {xschem version=3.4.7 file_version=1.2", *banner, "}",
             "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 0 {top - 20} 0 {top} {{}}", f"L 4 0 {bottom} 0 {bottom + 20} {{}}",
             f"B 4 -60 {top} 60 {bottom} {{}}"]

    places = {port: (-80, top + PIN_STEP * (index + 1)) for index, port in enumerate(left)}
    places.update({port: (80, top + PIN_STEP * (index + 1)) for index, port in enumerate(right)})
    places["VDD"] = (0, top - 20)
    places["VSS"] = (0, bottom + 20)
    for port in ports:
        x, y = places[port]
        if x:
            lines.append(f"L 4 {x} {y} {x - 20 if x > 0 else x + 20} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction(port)}}}")
    lines.append(f"T {{@symname}} 0 {bottom - 40} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {bottom - 20} 0 0 0.2 0.2 {{hcenter=true}}")
    for port in ports:
        x, y = places[port]
        if x < 0:
            lines.append(f"T {{{port}}} -55 {y - 7.5} 0 0 0.15 0.15 {{}}")
        elif x > 0:
            lines.append(f"T {{{port}}} 55 {y - 7.5} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{VDD}} 5 {top + 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{VSS}} 5 {bottom - 15} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


class XschemError(RuntimeError):
    pass


def user_folder():
    """xschem keeps its settings in $HOME/.xschem; runs that race to make it collide."""
    folder = Path(os.environ.get("HOME") or Path.home()) / ".xschem"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def schematics(source=SOURCE):
    found = [("cell", path) for path in sorted((source / "cells").glob("*.sch"))]
    found += [("bench", path) for path in sorted((source / "benches").glob("*.sch"))]
    return found


def settings(kit_tcl, kind, source):
    lvs = int(kind == "cell")
    lines = [
        f"source {{{kit_tcl}}}",
        "set undo_type memory",
        f"set lvs_netlist {lvs}",
        f"set top_is_subckt {lvs}",
    ]
    if Path(source).resolve() != SOURCE:
        lines.append(f"set XSCHEM_LIBRARY_PATH [join [list {{{Path(source).resolve()}}} $XSCHEM_LIBRARY_PATH] :]")
    return "; ".join(lines)


def check_parametric(text, name):
    # every width and length a parameter name
    for line in text.split("\n"):
        if line.startswith(("x", "X")):
            values = dict(word.split("=", 1) for word in line.split() if "=" in word)
            if not all(SIZE_NAME.fullmatch(values.get(key, "")) for key in ("W", "L")):
                raise XschemError(f"{name}: a size is no parameter name in '{line.strip()}'")


def check(text, kind, name):
    if missing := re.search(r"(?m)^\*.*IS MISSING.*$", text):
        raise XschemError(f"{name}: a symbol is missing: '{missing[0]}'")
    if UNEVALUATED.search(text):
        line = next(line for line in text.split("\n") if UNEVALUATED.search(line))
        raise XschemError(f"{name}: a tcleval() failed, the netlist holds '{line.strip()}'")
    lines = [line.strip() for line in text.split("\n")]
    if kind == "cell":
        top = next((line for line in lines if line.lower().startswith(".subckt")), None)
        if top is None or top.split()[1:2] != [name]:
            raise XschemError(f"{name}: the netlist holds no .subckt {name}")
        if ".ends" not in (line.lower() for line in lines):
            raise XschemError(f"{name}: the netlist holds no .ends")
    else:
        if not lines or not lines[0]:
            raise XschemError(f"{name}: the deck has no title line")
        if ".end" not in (line.lower() for line in lines):
            raise XschemError(f"{name}: the deck holds no .end")


def netlist(schematic, kind, out, folder, kit_tcl, source=SOURCE, parametric=False):
    name = schematic.stem
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    user_folder()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    written, log = folder / f"{name}.spice", folder / "xschem.log"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(RCFILE),
        "--tcl", settings(kit_tcl, kind, source),
        "-o", str(folder), "-N", str(written), "-l", str(log),
        str(schematic),
    ]
    (folder / "command").write_text(" ".join(command) + "\n")
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise XschemError(f"{name}: xschem ran over {TIMEOUT} s; see {folder}") from None
    (folder / "output").write_text(done.stdout + done.stderr)
    told = (log.read_text(errors="replace") if log.exists() else "") + done.stdout + done.stderr
    errors = [line.strip() for line in told.split("\n")
              if REPORTED.search(line) and not line.startswith(ROUTINE)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise XschemError(f"{name}: xschem failed: {reason}; see {log}")
    if not written.exists():
        raise XschemError(f"{name}: xschem wrote no netlist; see {log}")
    text = written.read_text(errors="replace")
    check(text, kind, name)
    if parametric:
        check_parametric(text, name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def build(kit_name, build_root, source=SOURCE):
    kit = kits.load(kit_name)
    root = Path(build_root).resolve() / kit.NAME
    kit_tcl = root / "kit.tcl"
    if not kit_tcl.exists():
        raise XschemError(f"{kit_tcl} is missing; make it with: python -m yertime kit --kit {kit.NAME}")
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    found = schematics(Path(source))
    if not found:
        raise XschemError(f"{source}: no schematics in cells/ or benches/")
    written, failed = [], []
    for kind, schematic in found:
        place = {"cell": "netlist", "bench": "benches"}[kind]
        out = root / place / f"{schematic.stem}.spice"
        out.unlink(missing_ok=True)
        try:
            written.append(netlist(schematic, kind, out, root / "xschem" / place / schematic.stem,
                                   kit_tcl.resolve(), Path(source)))
        except XschemError as error:
            failed.append(str(error))
    if failed:
        raise XschemError("\n".join(failed))
    return written


def parametric_path(kit_name, build_root):
    return Path(build_root).resolve() / kit_name / "netlist" / "param" / f"{PARAMETRIC}.spice"


def build_parametric(kit_name, build_root, source=SOURCE):
    kit = kits.load(kit_name)
    root = Path(build_root).resolve() / kit.NAME
    kit_tcl = sizes.write_kit_tcl(kit.NAME, root / "param" / "kit.tcl", parametric=True)
    out = parametric_path(kit.NAME, build_root)
    out.unlink(missing_ok=True)
    return netlist(Path(source) / "cells" / f"{PARAMETRIC}.sch", "cell", out,
                   root / "xschem" / "param" / PARAMETRIC, kit_tcl.resolve(), Path(source), parametric=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yertime.xschem",
                                     description="netlist the xschem cells and benches")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--source", default=str(SOURCE), help="folder of cells/ and benches/")
    parser.add_argument("--parametric", action="store_true",
                        help=f"netlist only the {PARAMETRIC}, its sizes as parameter names")
    arguments = parser.parse_args(argv)
    try:
        if arguments.parametric:
            print(build_parametric(arguments.kit, arguments.build, Path(arguments.source)))
            return 0
        for path in build(arguments.kit, arguments.build, Path(arguments.source)):
            print(path)
    except (kits.UnknownKit, sizes.SizesError, XschemError) as error:
        for line in str(error).split("\n"):
            print(f"error: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
