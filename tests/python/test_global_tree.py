import math
import random
import re
import shutil

import pytest

from ladder_study import global_tree, local_tree, path, treedeck
from ladder_study.treedeck import DeckError

VDD = 1.8
UNIT = 1000.0
HEADER = ["* no models"]
IDEAL_SETUP = {"name": "ideal", "vdd": VDD, "unit_ohm": UNIT, "header": HEADER}
IDEAL_OHM = 1e3   # every gate of tests/cases/global_tree_ideal.spice
GLOBAL = {"netlist": "/x/global16.spice", "subckt": "global16"}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def global_inputs(deck):
    """The global tree's 16 inputs, OUT and the rest of its instance line."""
    lines = re.findall(r"^xglobal (.*)$", deck, re.M)
    assert len(lines) == 1
    return lines[0].split()


# THE HOOK'S DECK
# At 255 to 141 the bench holds rows 0, 8, 9, 10 and 12 (141 and its
# siblings 157, 173, 205 and 13 of levels 4 to 7).  Every other input is
# tied to tap 16 r + 15 before the edge and 16 r + 13 after it.
def test_hook_deck_by_hand():
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, 255, 141, global_tree=GLOBAL)
    words = global_inputs(deck)
    on_rows = {0: "n3_0", 8: "n3_8", 9: "n3_9", 10: "n3_10", 12: "n3_12"}
    for row in range(16):
        assert words[row] == on_rows.get(row, f"tie4_{row // 2}_{row % 2}"), row
    assert words[16:] == ["out", "s4", "sb4", "s5", "sb5", "s6", "sb6", "s7", "sb7", "vdd", "0", "global16"]
    assert re.search(r"^sa4_7_1 t255 tie4_7_1 one phase tieswitch$", deck, re.M)
    assert re.search(r"^sb4_7_1 t253 tie4_7_1 phase 0 tieswitch$", deck, re.M)
    assert re.search(r"^sa4_0_1 t31 tie4_0_1 one phase tieswitch$", deck, re.M)
    assert re.search(r"^sb4_0_1 t29 tie4_0_1 phase 0 tieswitch$", deck, re.M)
    assert len(re.findall(r"^sa4_", deck, re.M)) == 11
    assert ".include /x/global16.spice" in deck


def test_hook_ties_straight_where_the_tap_stays():
    # 0 to 144: every free input sits on tap 16 r before and after the edge
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, 0, 144, global_tree=GLOBAL)
    words = global_inputs(deck)
    assert [int(row) for row in path.bench_rows(treedeck.stand_in_choice(), 144)] == [1, 8, 9, 11, 13]
    for row in range(16):
        expected = f"n3_{row}" if row in (1, 8, 9, 11, 13) else f"t{16 * row}"
        assert words[row] == expected
    assert not re.search(r"^s[ab][4-7]_", deck, re.M)


def test_hook_leaves_out_the_global_pairs_only():
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, 255, 141, global_tree=GLOBAL)
    plain = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, 255, 141)
    assert not re.search(r"^x[4-7]_\d+_\d+ ", deck, re.M)
    assert re.findall(r"^x[0-3]_\d+_\d+ .*$", deck, re.M) == re.findall(r"^x[0-3]_\d+_\d+ .*$", plain, re.M)
    assert re.findall(r"^s[ab][0-3]_.*$", deck, re.M) == re.findall(r"^s[ab][0-3]_.*$", plain, re.M)
    assert not re.search(r"^s[ab][5-7]_", deck, re.M)


random.seed(16)
CODES = [(0, 144), (255, 141), (127, 128)] + [(random.randrange(256), random.randrange(256)) for _ in range(12)]


@pytest.mark.parametrize("from_code, to_code", CODES)
def test_hook_input_of_each_code_holds_its_row(from_code, to_code):
    """The input that the global tree passes after the edge is the end code's row, and each sibling's."""
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, from_code, to_code, global_tree=GLOBAL)
    words = global_inputs(deck)
    for level in range(4, 8):
        row = (to_code ^ (1 << level)) >> 4
        assert words[row] == f"n3_{row}"
    assert words[to_code >> 4] == f"n3_{to_code >> 4}"


def test_hook_needs_an_absolute_path():
    with pytest.raises(DeckError, match="absolute path"):
        path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, HEADER, 0, 144,
                       global_tree=dict(GLOBAL, netlist="netlist/global16.spice"))


def test_whole_tree_refuses_the_hook(tmp_path):
    with pytest.raises(DeckError, match="whole tree"):
        path.run_corner(treedeck.stand_in_choice(), IDEAL_SETUP, tmp_path, whole=True, global_tree=GLOBAL)


# THE STUDY'S BENCH UNCHANGED
# Both decks were written by ladder_study.path at commit 5ba8fce, before the hook.
def test_study_step_deck_unchanged(cases, root):
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    deck = path.step_deck(choice, 1.62, UNIT, HEADER, 255, 141, hold=4e-6, wiring=6.255e-15)
    assert deck == (cases / "global_tree_study_step.sp").read_text()
    assert deck == path.step_deck(choice, 1.62, UNIT, HEADER, 255, 141, hold=4e-6, wiring=6.255e-15,
                                  global_tree=None)


def test_study_dc_deck_unchanged(cases, root):
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    assert path.dc_deck(choice, 1.62, UNIT, HEADER, 144) == (cases / "global_tree_study_dc.sp").read_text()


# IDEAL GLOBAL TREE ON THE BENCH
# The ideal leaves of levels 0 to 3 pass 1 ohm, so the step is the tap behind
# the string's Thevenin resistance, four ideal 1 ohm levels and the global
# tree's four 1 kohm gates, into 1 pF.
@pytest.fixture
def ideal_leaf(cases):
    template = (cases / "path_ideal_mux2.sp").read_text()
    return lambda spec, name: template.replace("{name}", name)


def test_ideal_global_tree_settles_as_rc(cases, ideal_leaf, tmp_path):
    need_ngspice()
    ideal = {"netlist": (cases / "global_tree_ideal.spice").resolve(), "subckt": "global16"}
    results = path.run_corner(treedeck.stand_in_choice(), IDEAL_SETUP, tmp_path, steps=[(255, 141)], dc_codes=[],
                              leaf=ideal_leaf, global_tree=ideal)
    step, point = results
    tau_ns = (UNIT * 141 * 115 / 256 + 4 * IDEAL_OHM + 4) * 1e-12 * 1e9
    assert step["settle_ns"] == pytest.approx(math.log(2 * 114) * tau_ns, abs=0.01 * tau_ns)
    assert step["start_lsb"] == pytest.approx(0, abs=1e-6)
    assert step["out_lsb"] == pytest.approx(0, abs=1e-3)
    assert point["out_lsb"] == pytest.approx(0, abs=1e-6)


# The same step with 20 kohm gates leaves the string tens of mV off after the
# edge, OUT at 0.256 V against tap 141's 0.991 V.
@pytest.mark.xfail(strict=True, reason="miss:global16:ideal_bench")
def test_ideal_global_tree_of_20_kohm_gates_settles_as_rc(cases, ideal_leaf, tmp_path):
    need_ngspice()
    netlist = tmp_path / "ideal_20k.spice"
    text = (cases / "global_tree_ideal.spice").read_text()
    assert "ron=1k roff=1e16" in text
    netlist.write_text(text.replace("ron=1k roff=1e16", "ron=20k roff=1e16"))
    results = path.run_corner(treedeck.stand_in_choice(), IDEAL_SETUP, tmp_path, steps=[(255, 141)], dc_codes=[],
                              leaf=ideal_leaf, global_tree={"netlist": netlist, "subckt": "global16"})
    step, _ = results
    tau_ns = (UNIT * 141 * 115 / 256 + 4 * 20e3 + 4) * 1e-12 * 1e9
    assert step["out_lsb"] == pytest.approx(0, abs=1e-3)
    assert step["settle_ns"] == pytest.approx(math.log(2 * 114) * tau_ns, abs=0.01 * tau_ns)


# DRAWN WELLS
def test_leaf_wells_of_a_known_box(cases):
    # hole 0 0 1000 400 and n-well 100 -50 900 350 in units of 0.005 um
    wells = global_tree.leaf_wells("global_tree_box", cases)
    assert wells["hole"] == pytest.approx((5.0, 2.0))
    assert wells["nwell"] == pytest.approx((4.0, 2.0))


def test_drawn_leaves_by_hand(root):
    # mux2_sorted: hole 183 1542 841 2078, n-well 127 -36 1121 436
    shapes = global_tree.drawn_shapes()
    assert shapes[0]["hole"] == pytest.approx((3.29, 2.68))
    assert shapes[0]["nwell"] == pytest.approx((4.97, 2.36))
    assert shapes[2]["nwell"] == pytest.approx((5.53, 2.36))
    assert shapes[3]["hole"] == pytest.approx((2.41, 2.68))


def diode(lines, name):
    found = [line for line in lines if line.startswith(f"{name} ")]
    assert len(found) == 1, name
    words = found[0].split()
    return words[1], words[2], words[3], float(words[4].split("=")[1]), float(words[5].split("=")[1])


# A 5 um by 2 um hole is 10 um2 and 14 um around, a 4 um by 2 um n-well 8 um2 and 12 um.
def test_wrapper_diodes_of_a_known_box(cases):
    shapes = [global_tree.leaf_wells("global_tree_box", cases)] * 4
    lines = global_tree.diode_lines(global_tree.SCHEMATIC_NODES, global_tree.FULL_WELLS, shapes)
    assert len(lines) == 30
    assert diode(lines, "dpw_0_0") == ("Y0", "VDD", "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor",
                                       10.0, 14.0)
    assert diode(lines, "dnw_0_0") == ("VSS", "Y1", "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor",
                                       8.0, 12.0)
    assert diode(lines, "dpw_3_0")[:2] == ("n2_0", "VDD")
    assert diode(lines, "dnw_3_0")[:2] == ("VSS", "n2_1")


def test_wrapper_diodes_keep_what_magic_leaves_out(cases):
    shapes = [global_tree.leaf_wells("global_tree_box", cases)] * 4
    nodes = dict(global_tree.SCHEMATIC_NODES, n0_6="n0_6__label7xt12")
    lines = global_tree.diode_lines(nodes, {"pw2dn": 0.5, "ps2nw": 0.0}, shapes)
    assert diode(lines, "dpw_1_3")[:2] == ("n0_6__label7xt12", "VDD")
    assert diode(lines, "dpw_1_3")[3:] == (5.0, 14.0)
    # a diode with no area keeps the least that ngspice takes
    assert diode(lines, "dnw_1_3")[3:] == (global_tree.LEAST_AREA_UM2, 12.0)


def test_kept_area_by_hand():
    kept = global_tree.kept_area({"pw2dn": 0.12e-15, "ps2nw": 0.12e-15}, {"pw2dn": 0.3e-15, "ps2nw": 0.06e-15})
    assert kept == pytest.approx({"pw2dn": 0.6, "ps2nw": 0.0})
    with pytest.raises(DeckError, match="not a positive capacitance"):
        global_tree.kept_area({"pw2dn": 0.12e-15, "ps2nw": 0.12e-15}, {"pw2dn": 0.0, "ps2nw": 0.06e-15})


def test_magic_well_capacitance_from_the_kit():
    assert global_tree.magic_farad_um2() == pytest.approx({"pw2dn": 0.12e-15, "ps2nw": 0.12e-15})


@pytest.mark.parametrize("old, new, words", [
    ("string hole 0 0 1000 400\n", "", "property hole is set 0 times"),
    ("string nwell 100 -50 900 350", "string nwell 100 -50 900", "not four whole numbers"),
    ("string hole 0 0 1000 400", "string hole 0 0 1000 0.5", "not four whole numbers"),
    ("string hole 0 0 1000 400", "string hole 1000 0 0 400", "is not a box"),
])
def test_damaged_leaf_wells_fail(cases, tmp_path, old, new, words):
    text = (cases / "global_tree_box.mag").read_text()
    assert old in text
    (tmp_path / "box.mag").write_text(text.replace(old, new))
    with pytest.raises(DeckError, match=words):
        global_tree.leaf_wells("box", tmp_path)


def test_missing_leaf_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        global_tree.leaf_wells("mux2_sorted", tmp_path)


def test_wrapper_of_the_schematic(root):
    text = global_tree.wells_netlist(global_tree.NETLIST, global_tree.SCHEMATIC_NODES, global_tree.FULL_WELLS,
                                     global_tree.drawn_shapes())
    ports, nodes = local_tree.subckt_nodes(text, global_tree.WRAPPER, "wrapper", global_tree.PORTS)
    assert ports == global_tree.PORTS
    assert set(global_tree.SCHEMATIC_NODES) <= nodes
    assert f".include {(root / 'leaf' / 'leaf.spice').resolve()}" in text
    assert len(re.findall(r"^Xl\d_\d ", text, re.M)) == 15
    assert len(re.findall(r"^d(pw|nw)_\d_\d ", text, re.M)) == 30
    assert re.search(r"^dpw_2_1 n1_2 VDD \S+ area=8.8172 pj=11.94$", text, re.M)
    # level 6 pairs hold 0.25 um pfets in a 5.53 um n-well
    assert re.search(r"^dnw_2_1 VSS n1_3 \S+ area=13.0508 pj=15.78$", text, re.M)
    assert not re.search(r"^\.subckt global16 ", text, re.M)


def test_leaves_match_the_schematic(root):
    text = (root / "netlist" / "global16.spice").read_text()
    for level, leaf in enumerate(global_tree.LEAVES):
        found = set(re.findall(rf"^Xl{level}_\d+ .* (\S+)$", text, re.M))
        assert found == {leaf}


# NETLIST
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        local_tree.check_netlist(tmp_path / "global16.spice", global_tree.SCHEMATIC_NODES, global_tree.SUBCKT,
                                 global_tree.PORTS)


def test_cli_missing_netlist_fails(run_module, tmp_path):
    result = run_module("global_tree", "--netlist", tmp_path / "none.spice", "--corner", "ss", "--no-steps",
                        "--no-own", "--csv", tmp_path / "a.csv")
    assert result.returncode == 1
    assert "none.spice: cannot read" in result.stderr
    assert not (tmp_path / "a.csv").exists()


def test_netlist_without_global16_fails(cases):
    with pytest.raises(DeckError, match="expected one subcircuit 'global16', found 0"):
        global_tree.wells_netlist(cases / "global_tree_no_global16.spice", global_tree.SCHEMATIC_NODES,
                                  global_tree.FULL_WELLS, global_tree.drawn_shapes())


def test_netlist_with_other_ports_fails(cases):
    with pytest.raises(DeckError, match="has ports .* S4_B S4 S5"):
        global_tree.wells_netlist(cases / "global_tree_ports.spice", global_tree.SCHEMATIC_NODES,
                                  global_tree.FULL_WELLS, global_tree.drawn_shapes())


def test_cli_netlist_with_other_ports_fails(run_module, cases):
    result = run_module("global_tree", "--netlist", cases / "global_tree_ports.spice", "--corner", "ss",
                        "--no-steps", "--no-own")
    assert result.returncode == 1
    assert "expected 'Y0 Y1" in result.stderr


def test_mapped_node_the_netlist_lacks_fails():
    nodes = local_tree.node_map([("n0_6", "n0_6_gone")], global_tree.SCHEMATIC_NODES)
    with pytest.raises(DeckError, match=r"has no node n0_6_gone \(for n0_6\)"):
        global_tree.wells_netlist(global_tree.NETLIST, nodes, global_tree.FULL_WELLS, global_tree.drawn_shapes())


def test_cli_mapped_node_the_netlist_lacks_fails(run_module, tmp_path):
    result = run_module("global_tree", "--corner", "ss", "--node", "n0_6=n0_6__label7xt99", "--no-steps",
                        "--no-own", "--run-dir", tmp_path)
    assert result.returncode == 1
    assert "has no node n0_6__label7xt99 (for n0_6)" in result.stderr


@pytest.mark.parametrize("pair, words", [(("n3_0", "a"), "not an inner node"), (("n0_6", "a b"), "one SPICE word")])
def test_bad_node_map_fails(pair, words):
    with pytest.raises(DeckError, match=words):
        local_tree.node_map([pair], global_tree.SCHEMATIC_NODES)


def test_cli_study_takes_no_node(run_module):
    result = run_module("global_tree", "--corner", "ss", "--study", "--node", "n0_6=a")
    assert result.returncode == 2
    assert "--study takes neither" in result.stderr


# THE STUDY'S TREE
def test_study_tree_has_the_schematic_shape(root):
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    text = global_tree.study_netlist(choice)
    ports, nodes = local_tree.subckt_nodes(text, "global16", "study", global_tree.PORTS)
    assert ports == global_tree.PORTS
    assert set(global_tree.SCHEMATIC_NODES) <= nodes
    assert len(re.findall(r"^xl\d_\d+_0 ", text, re.M)) == 15
    assert re.search(r"^xl3_0_0 n2_0 n2_1 OUT S7 S7_B VDD VSS global16_l7$", text, re.M)
    # the study's leaves carry their wells
    assert len(re.findall(r"^d_pwell_a0 a0 vdd ", text, re.M)) == 4


def test_study_tree_refuses_a_row_leaf(root):
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    choice[5] = (dict(choice[0][0]), 1)
    with pytest.raises(DeckError, match="level 5 of the choice is a row leaf"):
        global_tree.study_netlist(choice)


# EXTRACTED WIRING
def test_net_wiring_by_hand(cases):
    text = (cases / "global_tree_pieces.spice").read_text()
    # 1 fF to VSS, 2 fF to n0_1 and 0.5 fF to VDD; the 4 fF inside n0_0 is no wiring
    assert global_tree.net_wiring(text, "n0_0__label1xn3") == pytest.approx(3.5e-15, rel=1e-12)
    assert global_tree.net_wiring(text, "n0_0__label1xt12") == pytest.approx(3.5e-15, rel=1e-12)
    assert global_tree.net_wiring(text, "n0_1") == pytest.approx(9e-15, rel=1e-12)


def test_net_wiring_of_a_node_the_netlist_lacks_fails(cases):
    text = (cases / "global_tree_pieces.spice").read_text()
    with pytest.raises(DeckError, match="has no node n0_0__label1xt13"):
        global_tree.net_wiring(text, "n0_0__label1xt13")


def test_net_wiring_with_a_garbled_value_fails(cases):
    text = (cases / "global_tree_pieces.spice").read_text().replace("2e-15", "2x-15")
    with pytest.raises(DeckError, match="value '2x-15' is not a number"):
        global_tree.net_wiring(text, "n0_0__label1xn3")


@pytest.mark.parametrize("word, value", [("5.02375e-17", 5.02375e-17), ("0.5f", 0.5e-15), ("3.2MEG", 3.2e6),
                                         ("12k", 12e3), ("1e-3p", 1e-15), (".5", 0.5)])
def test_spice_values(word, value):
    assert global_tree.spice_value(word, "here") == pytest.approx(value, rel=1e-12)


# NGSPICE OUTPUT
# tests/cases/global_tree_own_garbled.out is the own deck's output of the
# study's n0_6 at ss_cold with one figure garbled.
def test_garbled_own_output_fails(cases):
    text = (cases / "global_tree_own_garbled.out").read_text()
    with pytest.raises(DeckError, match="own '3.5621x2687133e-14' is not a number"):
        local_tree.read_own(text, "n0_6", "own.log")


@pytest.mark.parametrize("old, new, words", [
    ("own = 3.5621x2687133e-14\n", "", "expected one 'own = ' line from ngspice, found 0"),
    ("own_offset = 7.676229123857e-04", "own_offset = 1.2e-02", r"settles \+12 mV from the held level"),
    ("own = 3.5621x2687133e-14", "own = -3.562192687133e-14", "not a positive capacitance"),
])
def test_damaged_own_output_fails(cases, old, new, words):
    text = (cases / "global_tree_own_garbled.out").read_text()
    assert old in text
    with pytest.raises(DeckError, match=words):
        local_tree.read_own(text.replace(old, new), "n0_6", "own.log")


def test_clean_copy_of_garbled_own_output_reads(cases):
    text = (cases / "global_tree_own_garbled.out").read_text().replace("3.5621x2687133e-14", "3.562192687133e-14")
    own, change = local_tree.read_own(text, "n0_6", "own.log")
    assert own == pytest.approx(3.562192687133e-14, rel=1e-12)
    assert change == pytest.approx(3.562192687134e-14 / 3.562192687133e-14 - 1, rel=1e-9)


# LIFTED PROBE
def test_own_deck_pins_the_probe(cases):
    netlist = (cases / "global_tree_ideal.spice").resolve()
    deck = local_tree.own_deck(netlist, 1.62, HEADER, "n1_0", global_tree.SCHEMATIC_NODES, name="global16",
                               expected=global_tree.PORTS, probes=global_tree.OWN_NODES, hold_tap=128,
                               lift_volts=global_tree.LIFT_VOLTS, feed_henry=global_tree.FEED_HENRY)
    assert re.search(r"^vhold hold 0 dc 0\.81$", deck, re.M)
    assert re.search(r"^vlift lift hold dc 0\.005$", deck, re.M)
    assert re.search(r"^lfeed i_n1_0 lift 1000000\.0$", deck, re.M)
    held = re.findall(r"^vheld\d+ (\S+) hold dc 0$", deck, re.M)
    assert len(held) == 25 + 14 - 1   # ports but the supplies, inner nets, less the probe
    assert "i_n1_0" not in held and "p_out" in held


@pytest.mark.parametrize("offset, words", [
    ("7.676229123857e-04", None),
    ("-2.4e-06", "not on the side of its lift of \\+5 mV"),
    ("1.6e-02", "more than 10 mV from its lift of \\+5 mV"),
])
def test_lifted_offset_is_checked(cases, offset, words):
    text = (cases / "global_tree_own_garbled.out").read_text().replace("3.5621x2687133e-14", "3.562192687133e-14")
    text = text.replace("own_offset = 7.676229123857e-04", f"own_offset = {offset}")
    if words is None:
        own, _ = local_tree.read_own(text, "n0_6", "own.log", global_tree.LIFT_VOLTS)
        assert own == pytest.approx(3.562192687133e-14, rel=1e-12)
    else:
        with pytest.raises(DeckError, match=words):
            local_tree.read_own(text, "n0_6", "own.log", global_tree.LIFT_VOLTS)


# WELL TAP PIECES
def pieces_netlist(skip=None):
    """A flat global16 whose pairs each have one nfet and one pfet, their bodies on two pieces of each input."""
    lines = [".subckt global16 " + " ".join(global_tree.PORTS)]
    for level, index in global_tree.pairs():
        a0, a1 = global_tree.pair_inputs(level, index)
        for number, (body, model) in enumerate(((a0, "nfet"), (a1, "pfet"))):
            if body == skip:
                body = "VSS"
            for piece in (f"{body}__label3xt12", f"{body}__label3xt2"):
                lines.append(f"X{level}_{index}_{number}_{piece[-1]} {a0} S4 {a1} {piece} sky130_fd_pr__{model}_01v8 w=2 l=0.15")
    lines.append(".ends global16")
    return "\n".join(lines) + "\n"


def test_well_pieces_take_the_next_pairs_bodies_first_numbered():
    pieces = global_tree.well_pieces(pieces_netlist())
    assert pieces["n0_0"] == "n0_0__label3xt2"     # A0 of level 5's pair 0, on its nfets
    assert pieces["n0_1"] == "n0_1__label3xt2"     # A1, on its pfets
    assert set(pieces) == set(global_tree.SCHEMATIC_NODES)


def test_well_pieces_refuse_a_net_without_its_body():
    with pytest.raises(DeckError, match="body on n1_3"):
        global_tree.well_pieces(pieces_netlist(skip="n1_3"))


def test_pieces_option_needs_the_extracted_netlist():
    with pytest.raises(SystemExit):
        global_tree.main(["--corner", "ss", "--pieces"])
