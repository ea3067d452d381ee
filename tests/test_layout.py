# ----------------------------------------------------------------------------
# test_layout.py : Magic writer, its errors and its labels
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from yertime import layout
from yertime.cells import bitcell
from yertime.kits import sizes, sky130
from yertime.layout import Box, Cell, LayoutError


def stub_kit(**roles):
    # the SKY130 kit with extra roles, some of them on layers Magic lacks
    return SimpleNamespace(NAME="sky130", GRID=sky130.GRID, magicrc=sky130.magicrc,
                           LAYERS={**sky130.LAYERS, **roles},
                           PORT_ROLES=sky130.PORT_ROLES + tuple(roles))


def probe(port="A"):
    cell = Cell("probe")
    cell.paint("first_metal", Box(0, 0, 1000, 300))
    cell.port(port, "first_metal", Box(0, 0, 300, 300))
    return cell


# ----------------------------------------------------------------------------
# Errors that Magic reports with exit code 0
# ----------------------------------------------------------------------------

def test_unknown_paint_layer_fails(tmp_path):
    cell = probe()
    cell.paint("bogus", Box(0, 0, 300, 300))
    with pytest.raises(LayoutError, match="Unrecognized layer"):
        layout.build(cell, stub_kit(bogus="bogus_layer"), tmp_path)
    assert not (tmp_path / "gds" / "probe.gds").exists()


def test_unknown_label_layer_fails(tmp_path):
    cell = probe()
    cell.port("B", "bogus", Box(600, 0, 900, 300))
    with pytest.raises(LayoutError, match="Unknown layer"):
        layout.build(cell, stub_kit(bogus="bogus_label_layer"), tmp_path)


def test_role_without_layer_fails(tmp_path):
    cell = probe()
    cell.paint("fifth_metal", Box(0, 0, 300, 300))
    with pytest.raises(LayoutError, match="'fifth_metal' has no layer"):
        layout.build(cell, sky130, tmp_path)


def test_label_off_routing_layers_fails(tmp_path):
    cell = probe()
    cell.port("B", "poly", Box(600, 0, 900, 300))
    with pytest.raises(LayoutError, match="'poly' is not a routing layer"):
        layout.build(cell, sky130, tmp_path)


def test_script_stopped_early_fails(tmp_path):
    script = tmp_path / "stopped.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(LayoutError, match="before the end of the script"):
        layout.run_magic(script, sky130, tmp_path)


@pytest.mark.parametrize("line", [
    "Unrecognized layer: bogus_layer",
    "Unknown layer: bogus",
    'Error parsing "probe.tcl": invalid command name "0"',
    "couldn't open file",
])
def test_log_errors_found(line):
    text = f"Loading \"probe.tcl\" from command line.\n{line}\nUsing technology \"sky130A\"\n"
    assert layout.log_errors(text) == [line]


def test_routine_log_is_clean():
    text = ("WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues\n"
            "Loading sky130A Device Generator Menu ...\nRoot cell box:\n"
            f"{layout.DONE}\n")
    assert layout.log_errors(text) == []


# ----------------------------------------------------------------------------
# Views of a failed run
# ----------------------------------------------------------------------------

def test_missing_gds_fails_and_old_views_go(tmp_path, monkeypatch):
    for folder, suffix in (("gds", ".gds"), ("mag", ".mag")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"probe{suffix}").write_text("from the run before\n")
    monkeypatch.setattr(layout, "run_magic", lambda script, kit, folder: None)
    with pytest.raises(LayoutError, match="Magic wrote no"):
        layout.build(probe(), sky130, tmp_path)
    assert not (tmp_path / "gds" / "probe.gds").exists()
    assert not (tmp_path / "mag" / "probe.mag").exists()


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_bus_names_are_written_as_they_are(tmp_path):
    cell = probe("D[0]")
    cell.port("D[1]", "first_metal", Box(600, 0, 900, 300))
    layout.build(cell, sky130, tmp_path)
    mag = (tmp_path / "mag" / "probe.mag").read_text()
    assert re.search(r"rlabel metal1 0 0 30 30 \d+ D\[0\]\nport 1 ", mag)
    assert re.search(r"rlabel metal1 60 0 90 30 \d+ D\[1\]\nport 2 ", mag)


@pytest.mark.parametrize("name", ["D[0", "A B", "{A}", "A;B", ""])
def test_bad_label_names_fail(name):
    with pytest.raises(LayoutError, match="not a net name"):
        layout.label_name(name)


def test_declared_order_numbers_the_ports():
    cell = Cell("probe", order=("B", "A"))
    cell.port("A", "first_metal", Box(0, 0, 300, 300))
    cell.port("B", "first_metal", Box(600, 0, 900, 300))
    text = layout.magic_tcl(cell, sky130, "mag", "gds")
    assert re.search(r"label \{A\} c metal1\nselect area label\nport make 2", text)
    assert re.search(r"label \{B\} c metal1\nselect area label\nport make 1", text)


@pytest.mark.parametrize("order, missing", [(("A", "B", "C"), "unlabelled: C"), (("A",), "undeclared: B")])
def test_declared_order_must_match_the_labels(order, missing):
    cell = Cell("probe", order=order)
    cell.port("A", "first_metal", Box(0, 0, 300, 300))
    cell.port("B", "first_metal", Box(600, 0, 900, 300))
    with pytest.raises(LayoutError, match=missing):
        cell.port_names()


def test_inner_label_cannot_name_a_port():
    cell = probe()
    with pytest.raises(LayoutError, match="is a port"):
        cell.label("A", "first_metal", Box(0, 0, 300, 300))


def extracted(mag_folder, name, folder):
    script = folder / "extract.tcl"
    script.write_text(f"load {name}\nextract all\next2spice lvs\next2spice -o {folder / name}.spice\n"
                      "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), str(script)],
                   cwd=mag_folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    return (folder / f"{name}.spice").read_text()


def test_storage_nodes_are_labelled(tmp_path):
    # Q is the drain of the pull-down whose gate is QB, and the reverse
    cell = bitcell.layout(sky130, sizes.load("sky130"))
    assert [label.name for label in cell.labels] == ["Q", "QB"]
    layout.build(cell, sky130, tmp_path)
    text = extracted(tmp_path / "mag", "bitcell", tmp_path)
    devices = [line.split() for line in text.splitlines() if line[:1] in "XxMm"]
    nfets = [words[1:5] for words in devices if "nfet" in " ".join(words)]
    assert any(drain in ("Q", "QB") for drain, *_ in nfets), text
    pull_downs = {(terminals[0], terminals[1]) for terminals in nfets if terminals[2] == "VSS"} | \
                 {(terminals[2], terminals[1]) for terminals in nfets if terminals[0] == "VSS"}
    assert ("Q", "QB") in pull_downs and ("QB", "Q") in pull_downs, text


# ----------------------------------------------------------------------------
# Subcells
# ----------------------------------------------------------------------------

def child():
    cell = Cell("child")
    cell.paint("first_metal", Box(0, 0, 400, 200))
    cell.paint("second_metal", Box(-100, 0, 100, 100))
    cell.port("A", "first_metal", Box(0, 0, 200, 200))
    cell.outline = Box(0, 0, 400, 400)
    return cell


def parent():
    top = Cell("parent")
    ports = []
    for column, (flip_x, flip_y) in enumerate(((False, False), (True, False), (False, True), (True, True))):
        moved = top.instance(child(), 1000 * column, 0, flip_x, flip_y, name=f"x{column}")
        ports.append(moved(child().ports[0].box))
    for number, box in enumerate(ports):
        top.port(f"A{number}", "first_metal", box)
    top.outline = Box(0, 0, 4000, 400)
    return top


def test_instances_land_as_placed(tmp_path):
    layout.build(parent(), sky130, tmp_path)
    mag = (tmp_path / "mag" / "parent.mag").read_text()
    uses = re.findall(r"use child\s+(x\d)[^\n]*\n(?:timestamp \d+\n)?transform (-?\d+) 0 (-?\d+) 0 (-?\d+) (-?\d+)", mag)
    # Magic writes the transform in its 10 nm units: a x + c, e y + f
    assert sorted(uses) == [("x0", "1", "0", "1", "0"), ("x1", "-1", "140", "1", "0"),
                            ("x2", "1", "200", "-1", "40"), ("x3", "-1", "340", "-1", "40")]
    assert (tmp_path / "mag" / "child.mag").exists()


def test_placed_ports_follow_the_flips():
    top = parent()
    boxes = [port.box for port in top.ports]
    assert boxes == [Box(0, 0, 200, 200), Box(1200, 0, 1400, 200),
                     Box(2000, 200, 2200, 400), Box(3200, 200, 3400, 400)]


def test_labels_over_subcells_name_their_nets(tmp_path):
    layout.build(parent(), sky130, tmp_path)
    text = extracted(tmp_path / "mag", "parent", tmp_path)
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt parent"))
    assert subckt.split()[2:] == ["A0", "A1", "A2", "A3"]


def test_a_cell_cannot_hold_itself():
    cell = child()
    with pytest.raises(LayoutError, match="cannot hold itself"):
        cell.instance(child(), 0, 0)


def test_instance_names_are_unique():
    top = Cell("parent")
    top.instance(child(), 0, 0, name="x0")
    with pytest.raises(LayoutError, match="two instances named x0"):
        top.instance(child(), 1000, 0, name="x0")


def test_two_cells_of_one_name_are_refused():
    other = child()
    other.paint("first_metal", Box(0, 300, 400, 400))
    top = Cell("parent")
    top.instance(child(), 0, 0)
    top.instance(other, 1000, 0)
    with pytest.raises(LayoutError, match="two different cells named child"):
        top.subcells()


def test_subcells_come_from_the_build_not_the_kit(tmp_path):
    # the kit's libraries hold a write_driver cell of their own
    kit_cells = list(sky130.pdk_root().glob("sky130A/libs.ref/*/mag/write_driver.mag"))
    assert kit_cells, "the case needs a kit cell named write_driver"
    own = Cell("write_driver")
    own.paint("first_metal", Box(0, 0, 400, 200))
    own.outline = Box(0, 0, 400, 400)
    top = Cell("holder")
    top.instance(own, 0, 0)
    top.outline = Box(0, 0, 400, 400)
    layout.build(top, sky130, tmp_path)
    text = extracted(tmp_path / "mag", "holder", tmp_path)
    log = (tmp_path / "magic" / "holder" / "magic.log").read_text()
    assert "libs.ref" not in log, log
    assert not re.search(r"(?m)^[Xx]", text), text
