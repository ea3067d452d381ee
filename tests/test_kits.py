# ----------------------------------------------------------------------------
# test_kits.py : kit registry, rule values and the Magic writer
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from yertime import kits, layout
from yertime.kits import sizes, sky130


def magic_rules():
    text = (sky130.magicrc().parent / "sky130A.tech").read_text().replace("\\\n", " ")
    found = {}
    for line in text.split("\n"):
        match = re.search(r'\s(\d+)\s+(?:\w+\s+)*"[^"]*\(([^)]+)\)"', line)
        if match and not line.strip().startswith("#"):
            found.setdefault(match[2], set()).add(int(match[1]))
    return found


def klayout_rules():
    deck = sky130.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    found = {}
    for name, value, square in re.findall(r'output\("([^"]+)", "[^"]*: ([\d.]+)um(²?)', deck.read_text()):
        scale = 1e6 if square else 1e3
        found.setdefault(name, set()).add(round(float(value) * scale))
    return found


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(kits.UnknownKit) as error:
        kits.load("nokit")
    assert "nokit" in str(error.value)
    for name in kits.KNOWN:
        assert name in str(error.value)


def test_unknown_kit_stops_the_command():
    done = subprocess.run([sys.executable, "-m", "yertime", "layout", "--kit", "nokit"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "sky130" in done.stderr


def test_rule_values_match_the_kit():
    magic, deck = magic_rules(), klayout_rules()
    unread = []
    for name, value in sky130.RULES.items():
        values = magic.get(name) or deck.get(name)
        if not values:
            unread.append(name)
        else:
            assert value in values, f"{name}: {value} nm here, {sorted(values)} nm in the kit"
    assert not unread, f"rules not found in the kit's decks: {unread}"


def test_magicrc_exists():
    assert sky130.magicrc().is_file()


def test_sizes_refuse_fractions(tmp_path):
    table = tmp_path / "sizes.toml"
    table.write_text("[bitcell]\naccess_width = 0.42\n")
    with pytest.raises(sizes.SizesError):
        sizes.load("sky130", table)


def test_sizes_refuse_a_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load("sky130", tmp_path / "none.toml")


def test_kit_tcl_holds_models_and_sizes():
    text = sizes.kit_tcl("sky130", {"bitcell": {"access_width": 420}})
    assert "set kit_model(nfet) sky130_fd_pr__nfet_01v8" in text
    assert "dict set kit_sizes bitcell access_width 0.42" in text


def kit_size(folder, text, keys):
    # each key's kit_size as Tcl returns it, after its catch code
    (folder / "kit.tcl").write_text(text)
    probe = "source kit.tcl\n" + "".join(
        f'set code [catch {{kit_size bitcell {key}}} value]; puts "$code $value"\n' for key in keys)
    (folder / "probe.tcl").write_text(probe)
    done = subprocess.run(["tclsh", "probe.tcl"], cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def test_parametric_kit_tcl_gives_size_names(tmp_path):
    table = {"bitcell": {"access_width": 420, "pull_up_length": 150}}
    found = kit_size(tmp_path, sizes.kit_tcl("sky130", table, parametric=True),
                     ["access_width", "pull_up_length", "pull_up_width"])
    assert found[:2] == ["0 {access_width}", "0 {pull_up_length}"]
    assert found[2].startswith("1 ") and "pull_up_width" in found[2]
    assert kit_size(tmp_path, sizes.kit_tcl("sky130", table), ["access_width"]) == ["0 0.42"]


def test_off_grid_shape_is_refused():
    cell = layout.Cell("probe")
    with pytest.raises(layout.LayoutError):
        cell.paint("first_metal", layout.Box(0, 0, 142, 140))
    with pytest.raises(layout.LayoutError):
        layout.Box(0, 0, 0.5, 1)


def test_magic_loads_a_written_script(tmp_path):
    cell = layout.Cell("probe")
    cell.paint("first_metal", layout.Box(0, 0, 1000, 300))
    cell.port("A", "first_metal", layout.Box(0, 0, 300, 300))
    gds = layout.build(cell, sky130, tmp_path)
    assert gds.stat().st_size > 0
    mag = (tmp_path / "mag" / "probe.mag").read_text()
    assert "rect 0 0 100 30" in mag
    assert re.search(r"rlabel metal1 0 0 30 30 \d+ A\nport 1 ", mag)


def test_layout_command_takes_cells_after_its_options(tmp_path):
    done = subprocess.run([sys.executable, "-m", "yertime", "layout", "--kit", "sky130", "bitcell",
                           "--build", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "sky130" / "gds").iterdir()) == ["bitcell.gds"]


def test_kit_tcl_keeps_finger_counts():
    text = sizes.kit_tcl("sky130", {"current_mirror": {"length": 1000, "reference_fingers": 2, "fingers": 8},
                                    "bitcell": {"access_width": 420}})
    assert "dict set kit_sizes current_mirror length 1" in text
    assert "dict set kit_sizes current_mirror reference_fingers 2" in text
    assert "dict set kit_sizes current_mirror fingers 8" in text
    assert "dict set kit_sizes bitcell access_width 0.42" in text


@pytest.mark.parametrize("key, count", [
    ("fingers", True), ("output_fingers", True), ("finger_width", False), ("fingerprint", False),
])
def test_finger_counts_are_told_by_name(key, count):
    assert sizes.is_count(key) == count
