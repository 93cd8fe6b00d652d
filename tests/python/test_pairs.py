import json

import numpy as np
import pytest

from ladder_study import corners, drawn, gates, pairs

HALF = {"kind": "sorted", "wn": 2, "wp": 4, "ln": 0.15, "lp": 0.18}
WIDE = {"kind": "sorted", "wn": 4, "wp": 8, "ln": 0.15, "lp": 0.18}
SS_COLD = corners.corner("ss_cold")
MAGIC = {"pw2dn": 0.12e-15, "ps2nw": 0.12e-15}
KIT = {"pw2dn": 0.3e-15, "ps2nw": 0.09e-15}

# file, line named, words of the reason
BAD_NETLISTS = [
    ("pairs_value.spice", 11, "'220.0x' is not a number"),
    ("pairs_fields.spice", 17, "needs two nodes and a value"),
    ("pairs_element.spice", 17, "is not a kit device, resistor or capacitor"),
    ("pairs_no_ends.spice", 2, "has no .ends"),
    ("pairs_second.spice", 20, "second .subckt"),
    ("pairs_order.spice", 2, "ports must be A0 A1 Y S S_B VDD VSS in this order, found A1 A0 Y"),
    ("pairs_ports.spice", 2, "in this order, found A0 A1 Y S S_B VDD"),
    ("pairs_names.spice", 2, "found A0 A1 OUT S S_B VDD VSS"),
    ("pairs_absent.spice", 1, "cannot read"),
]

# file, spec, words of the reason
WRONG_PAIRS = [
    ("pairs_half.spice", WIDE, "is not pair_mux2_sorted, the drawn leaf of sorted_4_8_0.15_0.18"),
    ("pairs_width.spice", HALF, "widths sum to 6 um, 2 x wp = 8 expected"),
    ("pairs_body.spice", HALF, "X2 has its body on VSS, not A0"),
    ("pairs_floating.spice", HALF, "nets A_12_40# belong to no port"),
]


# EXTRACTED NETLIST
def test_netlist_case(cases):
    netlist = drawn.read_netlist(cases / "pairs_half.spice")
    assert netlist["name"] == "pair_mux2_sorted_half"
    assert netlist["ports"] == ["A0", "A1", "Y", "S", "S_B", "VDD", "VSS"]
    assert len(netlist["devices"]) == 6 and len(netlist["resistors"]) == 3 and len(netlist["capacitors"]) == 6
    # the continuation line is joined to its device
    assert netlist["devices"][3]["as"] == 0.29 and netlist["devices"][3]["l"] == 0.18
    drawn.check_netlist(cases / "pairs_half.spice", netlist, HALF)


@pytest.mark.parametrize("name, line, words", BAD_NETLISTS)
def test_bad_netlist_raises(cases, name, line, words):
    with pytest.raises(drawn.DrawnError) as caught:
        drawn.read_netlist(cases / name)
    assert caught.value.line == line
    assert str(cases / name) in str(caught.value)
    assert words in caught.value.reason


def test_binary_netlist_raises(tmp_path):
    (tmp_path / "pair.spice").write_bytes(b".subckt pair_mux2_sorted_half \xff\n")
    with pytest.raises(drawn.DrawnError, match="pair.spice:1: file is not ASCII"):
        drawn.read_netlist(tmp_path / "pair.spice")


def test_empty_netlist_raises(tmp_path):
    (tmp_path / "pair.spice").write_text("* nothing here\n.end\n")
    with pytest.raises(drawn.DrawnError, match="pair.spice:1: no .subckt"):
        drawn.read_netlist(tmp_path / "pair.spice")


@pytest.mark.parametrize("name, spec, words", WRONG_PAIRS)
def test_wrong_pair_raises(cases, name, spec, words):
    path = cases / name
    with pytest.raises(drawn.DrawnError) as caught:
        drawn.check_netlist(path, drawn.read_netlist(path), spec)
    assert str(path) in str(caught.value)
    assert words in caught.value.reason


def test_spec_without_drawing_raises(cases):
    spec = dict(HALF, lp=0.25)
    with pytest.raises(drawn.DrawnError, match="no drawn leaf stands for sorted_2_4_0.15_0.25"):
        drawn.check_netlist(cases / "pairs_half.spice", drawn.read_netlist(cases / "pairs_half.spice"), spec)


def test_net_farads(cases):
    netlist = drawn.read_netlist(cases / "pairs_half.spice")
    assert drawn.net_farads(netlist, "A0", "VDD") == pytest.approx(0.95e-15)
    assert drawn.net_farads(netlist, "Y") == pytest.approx(1.6e-15 + 2.0e-15 + 0.49e-15)
    assert drawn.net_farads(netlist, "Y", "A1") == pytest.approx(2.0e-15)


# WELLS AND DIODES
def test_well_boxes(cases):
    # 600 x 400 and 800 x 400 units of 0.005 um
    assert drawn.mag_box(cases / "pairs_wells.mag", "hole") == pytest.approx((3.0, 2.0))
    assert drawn.mag_box(cases / "pairs_wells.mag", "nwell") == pytest.approx((4.0, 2.0))


@pytest.mark.parametrize("key, line, words", [("hole", 6, "is not four whole numbers"),
                                              ("nwell", 1, "set 0 times")])
def test_bad_well_box_raises(cases, key, line, words):
    with pytest.raises(drawn.DrawnError) as caught:
        drawn.mag_box(cases / "pairs_wells_bad.mag", key)
    assert caught.value.line == line
    assert words in caught.value.reason


def test_diode_areas_by_hand():
    # hole 3 x 2 um: 6 um^2, 10 um; 1 - 0.12 / 0.3 of the area is left to the diode.
    # n-well 4 x 2 um: its kit area term lies below Magic's, so perimeter only.
    diodes = drawn.well_diodes({"pw2dn": (3.0, 2.0), "ps2nw": (4.0, 2.0)}, MAGIC, KIT)
    hole, well = diodes
    assert (hole["anode"], hole["cathode"], hole["junction"]) == ("A0", "VDD", "pw2dn")
    assert hole["area"] == pytest.approx(3.6) and hole["perim"] == pytest.approx(10.0)
    assert (well["anode"], well["cathode"], well["junction"]) == ("VSS", "A1", "ps2nw")
    assert well["area"] == 0.0 and well["perim"] == pytest.approx(12.0)


def test_drawn_wells_of_the_half_leaf():
    wells = drawn.drawn_wells("mux2_sorted_half")
    assert wells["pw2dn"] == pytest.approx((2.41, 2.68))
    assert wells["ps2nw"] == pytest.approx((3.09, 2.36))


def test_magic_area_capacitance():
    assert drawn.magic_farad_um2() == pytest.approx({"pw2dn": 0.12e-15, "ps2nw": 0.12e-15})


def test_leaf_subckt(cases, monkeypatch):
    monkeypatch.setattr(drawn, "junction_farad_um2", lambda corner: KIT)
    text, extracted = drawn.leaf_subckt(cases / "pairs_half.spice", HALF, SS_COLD)
    lines = text.splitlines()
    assert lines[0] == ".subckt leaf A0 A1 Y S S_B VDD VSS" and lines[-1] == ".ends leaf"
    assert "pair_mux2_sorted_half" not in text.replace(f"* pair_mux2_sorted_half from {cases}", "")
    # hole 2.41 x 2.68 um, n-well 3.09 x 2.36 um
    assert lines[-3] == ("d_pwell_a0 A0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
                         f" area={2.41 * 2.68 * 0.6:.6g} pj=10.18")
    assert lines[-2] == "d_nwell_a1 VSS A1 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=0 pj=10.9"
    assert extracted["a0_vdd_farad"] == pytest.approx(0.95e-15)
    assert extracted["a1_vss_farad"] == pytest.approx(1.5e-15)


def test_deck_keeps_the_study_deck(cases, monkeypatch):
    monkeypatch.setattr(drawn, "junction_farad_um2", lambda corner: KIT)
    leaf, _ = drawn.leaf_subckt(cases / "pairs_half.spice", HALF, SS_COLD)
    model = gates.leaves.mux2_subckt(HALF, "leaf")
    study = gates.deck(HALF, SS_COLD)
    extracted = gates.deck(HALF, SS_COLD, leaf)
    assert model.rstrip("\n") in study and leaf.rstrip("\n") in extracted
    assert study.replace(model.rstrip("\n"), "LEAF") == extracted.replace(leaf.rstrip("\n"), "LEAF")


def test_junction_capacitance_of_the_kit():
    # zero bias, ss at -40 C: 0.389 fF/um^2 x 1.189 from the corner file, less at the cold
    values = drawn.junction_farad_um2(SS_COLD)
    assert 0.3e-15 < values["pw2dn"] < 0.4631e-15
    assert 0.06e-15 < values["ps2nw"] < 0.12e-15


# COMMAND LINE
def test_netlist_takes_one_spec(run_module, cases, tmp_path):
    result = run_module("gates", "--netlist", cases / "pairs_half.spice", "--spec", "sorted,2,4,0.15,0.18",
                        "--spec", "sorted,4,8,0.15,0.18", "--tables", tmp_path / "tables",
                        "--summary", tmp_path / "gates.csv")
    assert result.returncode == 2
    assert "exactly one --spec" in result.stderr
    assert result.stdout == ""


# The guard is called directly, so that a broken one cannot write over the study's summary.
@pytest.mark.parametrize("tables, summary", [(gates.TABLES, None), (None, gates.SUMMARY),
                                             (gates.ROOT / "build" / "study" / ".." / "study" / "tables", None)])
def test_extracted_tables_never_go_over_the_study(tables, summary, tmp_path):
    options = gates.argparse.Namespace(netlist="pair.spice", tables=tables or tmp_path / "tables",
                                       summary=summary or tmp_path / "gates.csv")
    with pytest.raises(ValueError, match="must not go to build/study/tables or doc/study/gates.csv"):
        gates.outputs(options)


def test_extracted_outputs_default_apart():
    options = gates.argparse.Namespace(netlist="pair.spice", tables=None, summary=None)
    assert gates.outputs(options) == (gates.EXTRACTED_TABLES, gates.EXTRACTED_SUMMARY)
    options.netlist = None
    assert gates.outputs(options) == (gates.TABLES, gates.SUMMARY)


@pytest.mark.parametrize("name, words", [("pairs_absent.spice", "cannot read"), ("pairs_order.spice", "ports must be")])
def test_bad_netlist_file_stops_the_run(run_module, cases, tmp_path, name, words):
    result = run_module("gates", "--netlist", cases / name, "--spec", "sorted,2,4,0.15,0.18",
                        "--tables", tmp_path / "tables", "--summary", tmp_path / "gates.csv")
    assert result.returncode == 2
    assert str(cases / name) in result.stderr and words in result.stderr
    assert not (tmp_path / "gates.csv").exists()


# COMPARISON
@pytest.mark.parametrize("extracted, finding", [(119.0, False), (121.0, True), (81.0, False), (79.0, False),
                                                (120.0, False)])
def test_finding_at_20_percent(extracted, finding):
    rows = pairs.compare({"cap_y_farad": 100.0}, {"cap_y_farad": extracted})
    assert rows == [{"figure": "cap_y_farad", "study": 100.0, "extracted": extracted,
                     "ratio": pytest.approx(extracted / 100.0), "finding": finding}]


def test_compare_needs_the_same_figures():
    with pytest.raises(pairs.PairError, match="differ in name"):
        pairs.compare({"cap_y_farad": 1.0}, {"cap_a_on_farad": 1.0})


def test_compare_needs_a_positive_study():
    with pytest.raises(pairs.PairError, match="is not positive"):
        pairs.compare({"off_7_amps": 0.0}, {"off_7_amps": 1e-12})


def synthetic_table(low_amps, high_amps, low_ohms, high_ohms):
    volts = list(np.arange(5) * 0.1)
    bump = np.array([1.0, 2.0, 3.0, 2.0, 1.0])
    return {"ron": {"volts": volts},
            "ron_levels": {"7": {"low": list(low_ohms * bump), "high": list(high_ohms * bump)}},
            "leak": {"7": {"low": {"volts": volts, "i_a1": [0.0, low_amps, 0.0, 0.0, 0.0]},
                           "high": {"volts": volts, "i_a0": [0.0, 0.0, high_amps, 0.0, 0.0]}}},
            "cap": {"a_on": 2e-14, "y": 1e-14, "a_off": 2.2e-14}}


@pytest.mark.parametrize("low, high, worst", [(2e-9, -1e-9, 2e-9), (1e-9, -2e-9, 2e-9)])
def test_figures_pick_the_worst_side(low, high, worst):
    found = pairs.figures(synthetic_table(low, high, 1000.0, 2000.0), [7])
    assert found["off_7_amps"] == worst
    assert found["ron_7_low_ohm"] == 3000.0 and found["ron_7_high_ohm"] == 6000.0
    assert list(found) == ["ron_7_low_ohm", "ron_7_high_ohm", "off_7_amps", "cap_a_on_farad", "cap_y_farad",
                           "cap_a_off_farad"]


@pytest.mark.parametrize("study, extracted, finding", [(1e-9, 1.3e-9, True), (1.3e-9, 1e-9, False)])
def test_leak_finding_either_order(study, extracted, finding):
    rows = pairs.compare(pairs.figures(synthetic_table(study, -0.5e-9, 1e3, 1e3), [7]),
                         pairs.figures(synthetic_table(0.5e-9, -extracted, 1e3, 1e3), [7]))
    row = next(row for row in rows if row["figure"] == "off_7_amps")
    assert (row["study"], row["extracted"], row["finding"]) == (study, extracted, finding)


def test_used_levels():
    choice = pairs.read_choice()
    assert pairs.used_levels(WIDE, choice) == [4, 5]
    assert pairs.used_levels(dict(WIDE, lp=0.25), choice) == [6]
    assert pairs.used_levels(HALF, choice) == [7]
    with pytest.raises(pairs.PairError, match="on no level"):
        pairs.used_levels(dict(WIDE, wn=8, wp=16), choice)


def test_tables_cannot_swap(tmp_path):
    table = {"spec": WIDE, "extracted": {"netlist": "pair.spice"}}
    gates.table_path(WIDE, SS_COLD, tmp_path).write_text(json.dumps(table))
    with pytest.raises(pairs.PairError, match="is a table of the extracted leaf"):
        pairs.read_table(tmp_path, WIDE, SS_COLD, False)
    with pytest.raises(pairs.PairError, match="cannot read"):
        pairs.read_table(tmp_path, HALF, SS_COLD, True)


# SECOND CALCULATION
def test_network_by_hand():
    # 100 ohm to a node, then two fingers of 1 kohm and 3 kohm to y, one behind 50 ohm
    resistors = [("A0", "n", 100.0), ("n", "f2", 50.0)]
    fingers = [("n", "Y", 1e-3), ("f2", "Y", 1 / 3000.0)]
    assert pairs.network_ohms(resistors, fingers, "A0", "Y") == pytest.approx(100 + 1 / (1e-3 + 1 / 3050))


def test_network_in_two_pieces_raises():
    with pytest.raises(pairs.PairError, match="connected"):
        pairs.network_ohms([("A0", "n", 100.0), ("m", "k", 10.0)], [("n", "Y", 1e-3)], "A0", "Y")
