import re
import shutil

import pytest

from ladder_study import treedeck
from ladder_study.treedeck import DeckError

VDD = 1.8
UNIT = 1000.0
CODE_144 = 0b10010000

# (level, index, side) from OUT down to tap 144, worked out by hand
PATH_144 = [(7, 0, 1), (6, 1, 0), (5, 2, 0), (4, 4, 1), (3, 9, 0), (2, 18, 0), (1, 36, 0), (0, 72, 0)]


@pytest.fixture
def ideal_leaf(cases):
    template = (cases / "path_ideal_mux2.sp").read_text()
    return lambda spec, name: template.replace("{name}", name)


def instances(deck):
    """Pair instances as (level, index, copy, a0, a1, y, s, s_b) tuples."""
    found = []
    for line in deck.splitlines():
        match = re.match(r"^x(\d+)_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) vdd 0 mux2_l(\d+)$", line)
        if match:
            level, index, copy = map(int, match.group(1, 2, 3))
            assert int(match.group(9)) == level
            found.append((level, index, copy, *match.group(4, 5, 6, 7, 8)))
    return found


def first_selects(deck):
    return {name: float(value) for name, value in re.findall(r"^(vs\d+|vsb\d+) \S+ 0 (\S+)$", deck, re.M)}


def trace(deck, code):
    """Follow OUT through the pairs that the select sources pass, as the deck is written."""
    selects = first_selects(deck)
    by_output = {}
    for level, index, _, a0, a1, y, select, _ in instances(deck):
        by_output[y] = (level, index, a0, a1, select)
    node, steps = "out", []
    while node in by_output:
        level, index, a0, a1, select = by_output[node]
        side = 1 if selects[f"v{select}"] > VDD / 2 else 0
        steps.append((level, index, side))
        node = a1 if side else a0
    return node, steps


def deck_for(codes, choice=None, leaf=None):
    choice = choice or treedeck.stand_in_choice()
    arguments = {} if leaf is None else {"leaf": leaf}
    return treedeck.tree_deck(choice, VDD, UNIT, ["* no models"], codes, **arguments)


# NETLIST
def test_counts_of_pairs_and_resistors():
    deck = deck_for([63])
    assert len(instances(deck)) == 255
    assert len({(level, index) for level, index, *_ in instances(deck)}) == 255
    assert len(re.findall(r"^r\d+ t\d+ t\d+ ", deck, re.M)) == 256
    assert [sum(1 for entry in instances(deck) if entry[0] == level) for level in range(8)] == \
        [128, 64, 32, 16, 8, 4, 2, 1]


def test_counts_repeat_instances(cases):
    choice = treedeck.read_choice(cases / "path_choice_ok.json")
    deck = deck_for([63], choice)
    assert len(instances(deck)) == 128 * 3 + 64 * 2 + 63
    assert " m=" not in deck


def test_string_runs_from_vrefl_to_vrefh():
    deck = deck_for([0])
    assert re.search(r"^vrefl t0 0 0$", deck, re.M)
    assert re.search(rf"^vrefh t256 0 {VDD}$", deck, re.M)
    ends = re.findall(r"^r\d+ (t\d+) (t\d+) ", deck, re.M)
    assert sorted((int(top[1:]), int(bottom[1:])) for top, bottom in ends) == \
        [(unit + 1, unit) for unit in range(256)]


def test_every_tap_feeds_one_level_zero_input():
    deck = deck_for([0])
    inputs = [node for level, _, _, a0, a1, *_ in instances(deck) if level == 0 for node in (a0, a1)]
    assert sorted(inputs) == sorted(f"t{tap}" for tap in range(256))
    others = [node for level, _, _, a0, a1, *_ in instances(deck) if level > 0 for node in (a0, a1)]
    assert not any(node.startswith("t") for node in others)


def test_every_node_drives_one_input():
    deck = deck_for([0])
    outputs = {y for *_, y, _, _ in instances(deck)}
    inputs = [node for _, _, _, a0, a1, *_ in instances(deck) for node in (a0, a1)]
    assert outputs - {"out"} == {node for node in inputs if not node.startswith("t")}
    assert len(inputs) == len(set(inputs))


# SELECT LINES
def test_select_lines_are_code_bits():
    for code in (0, 1, CODE_144, 255, 0b01101001):
        selects = first_selects(deck_for([code]))
        for level in range(8):
            bit = (code >> level) & 1
            assert selects[f"vs{level}"] == (VDD if bit else 0.0)
            assert selects[f"vsb{level}"] == (0.0 if bit else VDD)


def test_later_codes_alter_every_select():
    deck = deck_for([63, CODE_144])
    alters = re.findall(r"^alter (vsb?\d+) dc = (\S+)$", deck, re.M)
    assert len(alters) == 32
    second = dict(alters[16:])
    assert [float(second[f"vs{level}"]) for level in range(8)] == \
        [VDD * ((CODE_144 >> level) & 1) for level in range(8)]


def test_code_144_by_hand():
    tap, steps = trace(deck_for([CODE_144]), CODE_144)
    assert tap == "t144"
    assert steps == PATH_144
    assert treedeck.path_pairs(CODE_144) == PATH_144[::-1]


@pytest.mark.parametrize("code", [0, 1, 63, 64, 127, 128, 191, 223, 254, 255])
def test_trace_ends_at_tap(code):
    tap, steps = trace(deck_for([code]), code)
    assert tap == f"t{code}"
    assert len(steps) == 8


# IDEAL SWITCHES IN NGSPICE
def test_ideal_tree_passes_tap(tmp_path, ideal_leaf):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    codes = [0, 1, 127, 128, CODE_144, 255]
    deck = deck_for(codes, leaf=ideal_leaf)
    treedeck.run_ngspice(deck, tmp_path, "tree_dc")
    results = treedeck.tree_results(tmp_path / "tree_dc.txt", codes, VDD)
    for entry in results:
        assert entry["out_volts"] == pytest.approx(entry["code"] * VDD / 256, abs=1e-9)
        assert entry["path_lsb"] == pytest.approx(0, abs=1e-6)
        assert entry["out_lsb"] == pytest.approx(0, abs=1e-6)


# BAD INPUTS
@pytest.mark.parametrize("name, words", [
    ("path_choice_seven.json", "8 entries"),
    ("path_choice_count_zero.json", "level 3 count"),
    ("path_choice_count_fraction.json", "level 2 count"),
    ("path_choice_kind.json", "level 6"),
    ("path_choice_no_spec.json", "level 0 needs"),
    ("path_choice_garbled.json", "not JSON"),
    ("path_choice_absent.json", "cannot read"),
])
def test_bad_choice_raises(cases, name, words):
    with pytest.raises(DeckError, match=words):
        treedeck.read_choice(cases / name)


def test_good_choice_reads(cases):
    choice = treedeck.read_choice(cases / "path_choice_ok.json")
    assert [count for _, count in choice] == [3, 2, 1, 1, 1, 1, 1, 1]
    assert choice[7][0]["lp"] == 0.25


@pytest.mark.parametrize("code", [-1, 256, 1.5, True])
def test_bad_code_raises(code):
    with pytest.raises(DeckError, match="code"):
        deck_for([code])


def test_bad_codes_text_raises():
    with pytest.raises(DeckError):
        treedeck.parse_codes("63,x")
    with pytest.raises(DeckError):
        treedeck.parse_codes("63,300")
    assert treedeck.parse_codes("63,127") == [63, 127]


@pytest.mark.parametrize("name, words", [
    ("path_tree_dc_short_row.txt", "expected 3 fields"),
    ("path_tree_dc_nan.txt", "not finite"),
    ("path_tree_dc_header.txt", "header"),
    ("path_tree_dc_code.txt", "differ"),
    ("path_tree_dc_absent.txt", "cannot read"),
])
def test_bad_tree_output_raises(cases, name, words):
    with pytest.raises(DeckError, match=words):
        treedeck.tree_results(cases / name, [63], VDD)


@pytest.mark.parametrize("text", [
    "Error: unknown subckt: x0_0_0 t0 t1 n0_0",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Warning: no convergence in operating point",
])
def test_ngspice_complaints_raise(text):
    with pytest.raises(DeckError, match="ngspice reports"):
        treedeck.check_output(f"Circuit: deck\n{text}\n", 0, "run.log")


def test_ngspice_exit_status_raises():
    with pytest.raises(DeckError, match="exited with 1"):
        treedeck.check_output("Circuit: deck\n", 1, "run.log")


def test_broken_deck_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = deck_for([63])  # the real leaf without its models
    with pytest.raises(DeckError):
        treedeck.run_ngspice(deck, tmp_path, "tree_dc")
    assert not (tmp_path / "tree_dc.txt").exists()


# BODY-FREE TREE
ROW = {"kind": "row", "wn": 2, "wp": 4, "ln": 0.15, "lp": 0.15}
SORTED = {"kind": "sorted", "wn": 8, "wp": 16, "ln": 0.15, "lp": 0.25}
BODY_FREE = [(dict(ROW), 1)] * 4 + [(dict(SORTED), 1)] * 4


# Pair (k, i) of a local level covers taps i 2^(k+1) on, so its row is
# i 2^(k+1) // 16, by hand for the corners of two rows.
@pytest.mark.parametrize("level, index, centre", [(0, 0, "t8"), (0, 7, "t8"), (0, 8, "t24"), (1, 3, "t8"),
                                                  (1, 4, "t24"), (3, 0, "t8"), (3, 15, "t248")])
def test_row_wells_on_the_centre_tap(level, index, centre):
    assert treedeck.wells_node(BODY_FREE, level, index) == centre


def test_sorted_and_tg_leaves_have_no_wells_node():
    assert treedeck.wells_node(BODY_FREE, 4, 0) is None
    assert treedeck.wells_node(treedeck.stand_in_choice(), 0, 0) is None


def test_whole_tree_ties_row_wells():
    lines = treedeck.whole_tree(BODY_FREE)
    assert "x0_8_0 t16 t17 n0_8 s0 sb0 vdd 0 t24 t24 mux2_l0" in lines
    assert "x4_0_0 n3_0 n3_1 n4_0 s4 sb4 vdd 0 mux2_l4" in lines
    assert sum(line.endswith(" t248 t248 mux2_l3") for line in lines) == 1


def test_load_lines():
    from ladder_study import area
    wells = area.local_wells([{"spec": spec, "count": count} for spec, count in BODY_FREE])
    lines = treedeck.load_lines(BODY_FREE, rows=[0, 15], wiring=1e-14)
    pwell = area.well_junction(wells["pwell"])
    assert lines[0] == (f"dpw0 t8 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
                        f" area={pwell[0]:.6g} pj={pwell[1]:.6g}")
    assert lines[3].startswith("dnw15 0 t248 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=")
    caps = [line for line in lines if line.startswith("cw")]
    assert len(caps) == 255 and caps[0] == "cw1 t1 0 1e-14" and caps[-1] == "cw255 t255 0 1e-14"
    assert treedeck.load_lines(treedeck.stand_in_choice()) == []
