# ----------------------------------------------------------------------------
# test_bitline.py : bitline capacitance by hand, read and simulated
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from yertime.cells import bitcell
from yertime.kits import sizes as size_table
from yertime.kits import sky130
from yertime.layout import Box, Cell
from yertime.sizing import bitline
from yertime.sizing.bitline import BitlineError, Crossing, Junction, WireGeometry, WireRules

CASES   = Path(__file__).parent / "cases" / "bitline"
NETLIST = CASES / "bitcell_tile_bl1.spice"
ARRAY   = CASES / "tiled_array_bl1.spice"
LOG     = CASES / "bench_lines.txt"
SIZES   = size_table.load("sky130")

# nfet_01v8 bin 48 of the tt section, as the kit gives it
KIT_MODEL = bitline.DeviceModel(
    source="kit", tnom=30.0, permod=1, cj=1.35e-3, cjsw=3.67354204e-11, cjswg=2.38232788e-10,
    mj=0.44, mjsw=9e-4, mjswg=0.8, pb=0.729, pbsw=0.2, pbswg=0.95578,
    tcj=7.92e-4, tcjsw=1e-5, tcjswg=0.0, tpb=1.2287e-3, tpbsw=0.0, tpbswg=0.0,
    cgdo=2.449068e-10, cgdl=0.0, cf=1.4067e-12, dwc=0.0, dwj=0.0, xw=0.0)

# metal rules of the kit's Magic tech file, style ngspice()
KIT_RULES = WireRules(source="kit", area=25.78, fringe=40.57, sidewall=44.0, sidewall_offset=0.25, halo=8.0,
                      crossing_area=133.86, crossing_fringe=67.05, under_fringe=48.19)

SHARED = Junction("X0", "sky130_fd_pr__nfet_01v8", "WL0", "xr0c1_q", area=0.0819, perimeter=0.81, width=0.42, length=0.15)


def edited(tmp_path, old, new, source=NETLIST, name="bitcell_tile.spice"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Hand calculation at one point
# ----------------------------------------------------------------------------

def test_junction_at_supply_matches_the_hand_figures():
    # 27 C is 3 K under tnom, so cj = 1.35e-3 (1 - 3 x 7.92e-4) = 1.34679e-3 and
    # pb = 0.729 + 3 x 1.2287e-3 = 0.73269 V; (1 + 1.8 / 0.73269)^-0.44 = 0.57941
    # area: 0.0819e-12 x 1.34679e-3 x 0.57941 = 6.391e-17
    # field edge: (0.81 - 0.42) um x 3.67343e-11 x 10^-0.0009 = 1.4297e-17
    # gate edge: 0.42 um x 2.38233e-10 x (1 + 1.8 / 0.95578)^-0.8 = 4.2889e-17
    terms = bitline.junction_terms(SHARED, KIT_MODEL, 1.8, 27.0)
    assert terms["junction area"] == pytest.approx(6.391e-17, rel=0.01)
    assert terms["junction field edge"] == pytest.approx(1.4297e-17, rel=0.01)
    assert terms["junction gate edge"] == pytest.approx(4.2889e-17, rel=0.01)
    # (2.449068e-10 + 1.4067e-12) x 0.42 um
    assert bitline.overlap(SHARED, KIT_MODEL) == pytest.approx(1.03452e-16, rel=0.01)


def test_junction_at_zero_bias_is_the_zero_bias_capacitance():
    terms = bitline.junction_terms(SHARED, KIT_MODEL, 0.0, 30.0)
    assert terms["junction area"] == pytest.approx(0.0819e-12 * 1.35e-3, rel=1e-9)
    assert terms["junction gate edge"] == pytest.approx(0.42e-6 * 2.38232788e-10, rel=1e-9)


def test_wire_terms_match_the_hand_figures():
    geometry = WireGeometry(0.23, 0.96, ((0.71, 0.96),), (Crossing(0.23, 0.26, 2, 2),))
    terms = bitline.wire_terms(geometry, KIT_RULES)
    # 25.78 x 0.23 x 0.96, 40.57 x 2 x 0.96, 44 x 0.96 / (0.71 + 0.25)
    assert terms["wire area"] == pytest.approx(5.6922e-18, rel=0.01)
    assert terms["wire fringe"] == pytest.approx(77.894e-18, rel=0.01)
    assert terms["neighbour coupling"] == pytest.approx(44.0e-18, rel=0.01)
    # 133.86 x 0.23 x 0.26 + 67.05 x 0.23 x 2 + 48.19 x 0.26 x 2
    assert terms["crossing lines"] == pytest.approx(63.907e-18, rel=0.01)


def test_device_terms_share_the_bitline_among_the_rows():
    one = bitline.device_terms((SHARED,), KIT_MODEL, 1.8, 1)
    three = bitline.device_terms((SHARED,) * 3, KIT_MODEL, 1.8, 3)
    assert three == pytest.approx(one)
    assert sum(one.values()) == pytest.approx(6.391e-17 + 1.4297e-17 + 4.2889e-17 + 1.03452e-16, rel=0.01)
    with pytest.raises(BitlineError, match="0 rows"):
        bitline.device_terms((SHARED,), KIT_MODEL, 1.8, 0)


# ----------------------------------------------------------------------------
# Limits of the hand calculation
# ----------------------------------------------------------------------------

def test_forward_bias_fails():
    bitline.junction_terms(SHARED, KIT_MODEL, 0.0)
    with pytest.raises(BitlineError, match="forward"):
        bitline.junction_terms(SHARED, KIT_MODEL, -0.01)


def test_perimeter_shorter_than_the_gate_edge_fails():
    edge = Junction("X1", "model", "WL0", "q", area=0.05, perimeter=0.42, width=0.42, length=0.15)
    assert bitline.junction_terms(edge, KIT_MODEL, 1.8)["junction field edge"] == 0
    short = Junction("X1", "model", "WL0", "q", area=0.05, perimeter=0.415, width=0.42, length=0.15)
    with pytest.raises(BitlineError, match="shorter than its gate edge"):
        bitline.junction_terms(short, KIT_MODEL, 1.8)


def test_bias_dependent_overlap_fails():
    from dataclasses import replace
    with pytest.raises(BitlineError, match="cgdl"):
        bitline.overlap(SHARED, replace(KIT_MODEL, cgdl=1e-12))


def test_wire_runs_over_the_dummy_pitches():
    extracted = bitline.read_extracted(ARRAY, "BL1")
    geometry = WireGeometry(0.23, 0.96, ((0.71, 0.96),), ())
    core = bitline.hand_terms(extracted, KIT_MODEL, geometry, KIT_RULES, 1.8, 4)
    padded = bitline.hand_terms(extracted, KIT_MODEL, geometry, KIT_RULES, 1.8, 4, 6)
    assert padded["wire fringe"] == pytest.approx(1.5 * core["wire fringe"])
    assert padded["junction area"] == core["junction area"]
    with pytest.raises(BitlineError, match="3 pitches cannot cross 4 rows"):
        bitline.hand_terms(extracted, KIT_MODEL, geometry, KIT_RULES, 1.8, 4, 3)


def test_shared_contact_is_the_least_junction_in_both_orders():
    end = Junction("X42", "model", "WL2", "xr2c1_q", area=0.1344, perimeter=1.48, width=0.42, length=0.15)
    assert bitline.shared_contact((SHARED, end)) is SHARED
    assert bitline.shared_contact((end, SHARED)) is SHARED


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("hand, within", [(1.26, False), (1.24, True), (0.74, False), (0.76, True)])
def test_comparison_flags_more_than_a_quarter_off(hand, within):
    assert bitline.compare(1.8, hand * 1e-15, 1e-15).within is within


def test_comparison_catches_a_factor_of_two():
    assert not bitline.compare(1.8, 2e-15, 1e-15).within
    assert not bitline.compare(1.8, 0.5e-15, 1e-15).within


def test_worst_comparison_in_both_orders():
    near = bitline.compare(1.8, 1.05e-15, 1e-15)
    far = bitline.compare(0.9, 0.8e-15, 1e-15)
    assert bitline.worst([near, far]) is far
    assert bitline.worst([far, near]) is far


def test_comparison_without_a_figure_fails():
    with pytest.raises(BitlineError, match="cannot be compared"):
        bitline.compare(1.8, 1e-15, 0.0)
    with pytest.raises(BitlineError, match="cannot be compared"):
        bitline.compare(1.8, float("nan"), 1e-15)


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def test_extracted_bitline_of_the_tile():
    extracted = bitline.read_extracted(NETLIST, "BL1")
    assert extracted.cell == "bitcell_tile" and extracted.ports[2] == "BL1"
    assert extracted.wire == pytest.approx(8.162e-16, rel=1e-3)
    assert extracted.capacitors["VSS"] == pytest.approx(2.7191e-16)
    assert [(junction.device, junction.area, junction.perimeter) for junction in extracted.junctions] == [
        ("X0", 0.0819, 0.81), ("X38", 0.0819, 0.81), ("X42", 0.1344, 1.48)]
    assert bitline.storage_nodes(extracted) == ("xr0c1_q", "xr1c1_q", "xr2c1_q")


def test_extracted_bitline_of_the_array_holds_the_dummy_rows():
    extracted = bitline.read_extracted(ARRAY, "BL1")
    gates = sorted(junction.gate for junction in extracted.junctions)
    assert gates == ["VSS", "VSS", "WL0", "WL1", "WL2", "WL3"]
    assert sorted(junction.area for junction in extracted.junctions) == [0.0819] * 4 + [0.1344] * 2
    assert extracted.wire == pytest.approx(2.3222e-15, rel=1e-3)
    assert len(bitline.storage_nodes(extracted)) == 6


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(BitlineError, match="no extracted netlist"):
        bitline.read_extracted(tmp_path / "bitcell_tile.spice", "BL1")


def test_bitline_that_is_no_port_fails():
    with pytest.raises(BitlineError, match="BL7 is no port"):
        bitline.read_extracted(NETLIST, "BL7")


@pytest.mark.parametrize("old, new, message", [
    ("ad=0.0819 pd=0.81 as", "ad=0.0819 as", "gives no pd"),
    ("ad=0.0819 pd=0.81", "ad=0.08x9 pd=0.81", "is not a number"),
    ("Cw13 BL1 VSS 2.7191e-16", "Cw13 BL1 VSS two", "is not read"),
    ("Cw13 BL1 VSS 2.7191e-16", "Cw13 BL1 VSS", "without two nets"),
    ("X0 BL1 WL0", "X0 WL0 BL1", "on its gate"),
    (".ends bitcell_tile", "R1 BL1 BL1a 10\n.ends bitcell_tile", "resistor on BL1"),
])
def test_garbled_extracted_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BitlineError, match=message):
        bitline.read_extracted(edited(tmp_path, old, new), "BL1")


# ----------------------------------------------------------------------------
# Device model of the library
# ----------------------------------------------------------------------------

JUNCTION = ("cjs = {area_cj} cjsws = 3.6e-11 cjswgs = 2.4e-10 mjs = 0.44 mjsws = 9e-4 mjswgs = 0.8 "
            "pbs = 0.729 pbsws = 0.2 pbswgs = 0.956 tcj = 7.9e-4 tcjsw = 1e-5 tcjswg = 0 tpb = 1.2e-3 "
            "tpbsw = 0 tpbswg = 0 tnom = 30 permod = 1 cgdo = {2.4e-10/tox_ratio} cgdl = 0 cf = 1.4e-12 "
            "dwc = 0 xw = 0")


def library(tmp_path, junction=JUNCTION):
    (tmp_path / "models.spice").write_text(
        "* models\n"
        ".param tox_ratio = {tox/4.1e-9}\n"
        ".param area_cj = {1.35e-3*corner} + mc*AGAUSS(0,0.025,1)\n"
        ".subckt device d g s b mult=1\n"
        ".param l = 1 w = 1 ad = 0\n"
        "Mdevice d g s b card l = {l} w = {w}\n"
        ".model card.1 nmos lmin = 1.0E-7 lmax = 1.5E-7 wmin = 4.2E-7 wmax = 1E-5\n"
        "+ cjs = 9 " + JUNCTION.split(" ", 3)[3] + "\n"
        ".model card.2 nmos lmin = 1.5E-7 lmax = 1.0E-6 wmin = 4.2E-7 wmax = 1E-5\n"
        "+ " + junction + "\n"
        ".ends device\n")
    path = tmp_path / "library.spice"
    path.write_text(".lib tt\n.param corner = 1 mc = 0 tox = 4.1e-9\n.include models.spice\n.endl tt\n")
    return path


def test_device_model_from_its_bin(tmp_path):
    model = bitline.read_device_model(library(tmp_path), "device", 0.15, 0.42)
    assert "bin card.2" in model.source and "section tt" in model.source
    assert model.cj == pytest.approx(1.35e-3) and model.cgdo == pytest.approx(2.4e-10)
    assert model.dwj == model.dwc == 0 and model.permod == 1


def test_device_just_under_a_bin_edge_takes_the_lower_bin(tmp_path):
    model = bitline.read_device_model(library(tmp_path), "device", 0.1499, 0.42)
    assert "bin card.1" in model.source and model.cj == 9


def test_device_past_every_bin_fails(tmp_path):
    with pytest.raises(BitlineError, match="0 bins of card"):
        bitline.read_device_model(library(tmp_path), "device", 1.0, 0.42)


@pytest.mark.parametrize("old, new, message", [
    ("cjswgs = 2.4e-10 ", "", "gives no cjswgd or cjswgs or cjswg"),
    ("cjs = {area_cj}", "cjs = {area_cj*}", "cannot read the expression"),
    ("cjs = {area_cj}", "cjs = {area_unknown}", "area_unknown is not defined"),
    ("cjs = {area_cj}", "cjs = {area_cj > 0 ? 1 : 0}", "cannot read"),
    ("permod = 1", "permod = 2", "permod 2"),
])
def test_missing_or_garbled_parameter_fails(tmp_path, old, new, message):
    assert old in JUNCTION
    with pytest.raises(BitlineError, match=message):
        bitline.read_device_model(library(tmp_path, JUNCTION.replace(old, new)), "device", 0.15, 0.42)


def test_library_without_the_section_or_the_device_fails(tmp_path):
    path = library(tmp_path)
    with pytest.raises(BitlineError, match="no section ff"):
        bitline.read_device_model(path, "device", 0.15, 0.42, section="ff")
    with pytest.raises(BitlineError, match="defines no other"):
        bitline.read_device_model(path, "other", 0.15, 0.42)
    with pytest.raises(BitlineError, match="no model library"):
        bitline.read_device_model(tmp_path / "none.spice", "device", 0.15, 0.42)


def test_kit_model_of_the_access_device():
    model = bitline.read_device_model(sky130.model_library(), "sky130_fd_pr__nfet_01v8", 0.15, 0.42)
    assert model.source.startswith("models_fet.spice, subcircuit sky130_fd_pr__nfet_01v8, bin nshort_model.48")
    assert (model.cj, model.mj, model.pb, model.tnom) == pytest.approx((1.35e-3, 0.44, 0.729, 30))
    assert model.cgdo == pytest.approx(2.449068e-10) and model.cgdl == 0


# ----------------------------------------------------------------------------
# Wire rules and geometry
# ----------------------------------------------------------------------------

def test_kit_wire_rules():
    rules = bitline.read_wire_rules(sky130.magicrc().with_suffix(".tech"))
    assert (rules.area, rules.fringe, rules.sidewall, rules.sidewall_offset, rules.halo) == (
        25.78, 40.57, 44.0, 0.25, 8.0)
    assert (rules.crossing_area, rules.crossing_fringe, rules.under_fringe) == (133.86, 67.05, 48.19)


TECH = """\
extract
 style ngspice variants (),(hrhc)
 units microns
 sidehalo 8
variants ()
 defaultareacap     allm1 metal1 25.78
variants (hrhc)
 defaultareacap     allm1 metal1 99
variants *
 defaultperimeter   allm1 metal1 40.57
 defaultsidewall    allm1 metal1 44 0.25
 defaultoverlap     allm2 metal2 allm1 metal1 133.86
 defaultsideoverlap allm2 metal2 allm1 metal1 67.05
 defaultsideoverlap allm1 metal1 allm2 metal2 48.19
end
"""


def test_wire_rules_of_the_plain_variant(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text(TECH)
    assert bitline.read_wire_rules(path).area == 25.78
    assert bitline.read_wire_rules(path, variant="(hrhc)").area == 99


@pytest.mark.parametrize("old, new, message", [
    (" defaultsidewall    allm1 metal1 44 0.25\n", "", "no rule defaultsidewall"),
    ("metal1 44 0.25", "metal1 44", "no rule defaultsidewall"),
    (" units microns\n", "", "not in microns"),
    (" sidehalo 8\n", "", "no sidehalo"),
    (" defaultperimeter   allm1 metal1 40.57\n",
     " defaultperimeter   allm1 metal1 40.57\n defaultareacap allm1 metal1 30\n", "given twice"),
])
def test_missing_wire_rule_fails(tmp_path, old, new, message):
    path = tmp_path / "kit.tech"
    path.write_text(TECH.replace(old, new))
    with pytest.raises(BitlineError, match=message):
        bitline.read_wire_rules(path)


def test_core_wire_is_the_drawn_bitline():
    plan = bitcell.plan(sky130, SIZES)
    geometry = bitline.core_wire(sky130, SIZES, 8.0)
    assert geometry.width == 2 * plan.metal_half / 1000 and geometry.length == plan.height / 1000
    supply_spacing = (plan.pdiff_centre - plan.access_centre - 2 * plan.metal_half) / 1000
    assert (supply_spacing, plan.height / 1000) in geometry.neighbours
    assert sum(length for _, length in geometry.neighbours) == pytest.approx(2 * plan.height / 1000)
    assert sum(line.edges for line in geometry.crossings) == 4


def column(first, second=()):
    cell = Cell("column")
    cell.paint("first_metal", Box(1000, -100, 1200, 1100))
    for box in first:
        cell.paint("first_metal", box)
    for box in second:
        cell.paint("second_metal", box)
    cell.port("BL", "first_metal", Box(1000, 400, 1200, 600))
    return cell


def test_nearest_neighbour_in_both_orders():
    near, far = Box(0, 0, 700, 1000), Box(0, 0, 300, 1000)
    for order in ((near, far), (far, near)):
        geometry = bitline.wire_geometry(column(order), "BL", (0, 1000), 200, 8.0)
        assert geometry.neighbours == ((0.3, 1.0),)


def test_neighbour_past_the_halo_is_left_out():
    inside = bitline.wire_geometry(column([Box(1300, 0, 1400, 1000)]), "BL", (0, 1000), 200, 0.1)
    assert inside.neighbours == ((0.1, 1.0),)
    outside = bitline.wire_geometry(column([Box(1305, 0, 1400, 1000)]), "BL", (0, 1000), 200, 0.1)
    assert outside.neighbours == ()


def test_overlapping_crossings_count_once():
    lines = [Box(0, 400, 3000, 600), Box(0, 400, 3000, 600), Box(0, 900, 3000, 1100)]
    geometry = bitline.wire_geometry(column([], lines), "BL", (0, 1000), 200, 8.0)
    assert geometry.crossings == (Crossing(0.2, 0.2, 2, 2), Crossing(0.2, 0.1, 1, 2))


def test_bitline_drawn_off_the_plan_width_fails():
    with pytest.raises(BitlineError, match="drawn 200 nm wide, the plan gives 230"):
        bitline.wire_geometry(column([]), "BL", (0, 1000), 230, 8.0)


# ----------------------------------------------------------------------------
# Bench deck and log
# ----------------------------------------------------------------------------

def test_deck_holds_the_sources_and_the_start_of_every_cell():
    extracted = bitline.read_extracted(NETLIST, "BL1")
    text = bitline.deck_text(extracted, "bitcell_tile.spice", "sky130.lib.spice", 1.8, (1.8, 0.9, 0.0))
    lines = text.splitlines()
    assert lines[2] == "* bitline.sp : bitline capacitance of bitcell_tile, small signal"
    assert ".lib sky130.lib.spice tt" in lines and ".include bitcell_tile.spice" in lines and ".temp 27" in lines
    assert "Vbitline bl1 0 dc 1.8 ac 1" in lines and "Vwl1 wl1 0 0" in lines and "Vblb1 blb1 0 1.8" in lines
    assert "Xarray bl0 blb0 bl1 blb1 bl2 blb2 wl0 wl1 wl2 vdd 0 bitcell_tile" in lines
    assert ".nodeset v(xarray.xr0c1_q)=0 v(xarray.xr1c1_q)=0 v(xarray.xr2c1_q)=0" in lines
    assert "foreach bias 1.8 0.9 0" in lines


def test_deck_with_an_unknown_port_fails(tmp_path):
    extracted = bitline.read_extracted(edited(tmp_path, "VDD VSS\n", "VDD VSS SAE\n"), "BL1")
    with pytest.raises(BitlineError, match="port SAE has no level"):
        bitline.deck_text(extracted, "bitcell_tile.spice", "sky130.lib.spice", 1.8, (1.8,))


def test_log_of_the_tile():
    storage = bitline.storage_nodes(bitline.read_extracted(NETLIST, "BL1"))
    measured = bitline.read_log(LOG.read_text(), (1.8, 0.9, 0.0), storage, 1.8)
    assert measured == pytest.approx({1.8: 1.55534e-15, 0.9: 1.65284e-15, 0.0: 1.89321e-15})


def test_storage_node_just_under_the_held_limit_passes():
    storage = bitline.storage_nodes(bitline.read_extracted(NETLIST, "BL1"))
    text = LOG.read_text().replace("storage_level 0 xr1c1_q 1.36202E-08", "storage_level 0 xr1c1_q 0.35")
    assert bitline.read_log(text, (0.0,), storage, 1.8) == pytest.approx({0.0: 1.89321e-15})


@pytest.mark.parametrize("old, new, message", [
    ("bitline_capacitance 0.9 1.65284E-15\n", "", "no bitline capacitance at 0.9 V"),
    ("bitline_capacitance 0.9 1.65284E-15", "bitline_capacitance 0.9 1.6x", "unread bench line"),
    ("bitline_capacitance 0.9 1.65284E-15", "bitline_capacitance 0.9 -1.65284E-15", "at 0.9 V"),
    ("storage_level 0 xr1c1_q 1.36202E-08", "storage_level 0 xr1c1_q 0.37", "xr1c1_q is not held low at 0 V"),
    ("storage_level 0 xr1c1_q 1.36202E-08\n", "", "xr1c1_q is not held low at 0 V"),
    ("bitline runs done\n", "", "stopped before the end"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    storage = bitline.storage_nodes(bitline.read_extracted(NETLIST, "BL1"))
    text = LOG.read_text()
    assert old in text
    with pytest.raises(BitlineError, match=message):
        bitline.read_log(text.replace(old, new), (1.8, 0.9, 0.0), storage, 1.8)
