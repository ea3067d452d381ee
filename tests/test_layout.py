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
    cell.paint("third_metal", Box(0, 0, 300, 300))
    with pytest.raises(LayoutError, match="'third_metal' has no layer"):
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
