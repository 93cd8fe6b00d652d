import argparse
import math
import random
import re
import shutil

import pytest

from ladder_study import path, treedeck
from ladder_study.treedeck import DeckError

VDD = 1.8
UNIT = 1000.0
LSB = VDD / 256


@pytest.fixture
def ideal_leaf(cases):
    template = (cases / "path_ideal_mux2.sp").read_text()
    return lambda spec, name: template.replace("{name}", name)


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def step_deck(from_code, to_code, leaf=None, choice=None):
    arguments = {} if leaf is None else {"leaf": leaf}
    return path.step_deck(choice or treedeck.stand_in_choice(), VDD, UNIT, ["* no models"],
                          from_code, to_code, **arguments)


def settle_lines(deck, before):
    """Select volts and the tap of every tie, before or after the edge."""
    selects = {}
    for name, value in re.findall(r"^(vsb?\d+) \S+ 0 (\S+)$", deck, re.M):
        selects[name] = float(value)
    for name, old, new in re.findall(r"^(vsb?\d+) \S+ 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+)\)$", deck, re.M):
        selects[name] = float(old if before else new)
    ties = {}
    for switch, tap, tie in re.findall(r"^(s[ab])\d+_\d+_\d+ (t\d+) (\S+) ", deck, re.M):
        if (switch == "sa") == before:
            ties[tie] = tap
    return selects, ties


def trace(deck, node, before):
    """Tap that node reaches through the pairs that are on, before or after the edge."""
    selects, ties = settle_lines(deck, before)
    by_output = {}
    for line in deck.splitlines():
        match = re.match(r"^x\d+_\d+_\d+ (\S+) (\S+) (\S+) s(\d+) sb\d+ vdd 0 mux2_l\d+$", line)
        if match:
            by_output[match.group(3)] = (match.group(1), match.group(2), match.group(4))
    while node in by_output:
        a0, a1, level = by_output[node]
        node = a1 if selects[f"vs{level}"] > VDD / 2 else a0
    return ties.get(node, node)


# PAIRS AND TIES
def test_bench_holds_path_and_sibling_chains():
    pairs = path.bench_pairs(144)
    assert len(pairs) == 8 + sum(range(8))
    for level, index, _ in treedeck.path_pairs(144):
        assert (level, index) in pairs
    for flipped in range(1, 8):
        for level, index, _ in treedeck.path_pairs(144 ^ (1 << flipped))[:flipped]:
            assert (level, index) in pairs


def test_repeated_leaves(cases):
    choice = treedeck.read_choice(cases / "path_choice_ok.json")
    deck = step_deck(0, 144, choice=choice)
    level0 = re.findall(r"^x0_(\d+)_(\d+) ", deck, re.M)
    assert len(level0) == 3 * 8
    assert " m=" not in deck


CASES = path.STEPS + [(63, 64), (191, 192), (144, 144)]
random.seed(8)
CASES += [(random.randrange(256), random.randrange(256)) for _ in range(20)]


@pytest.mark.parametrize("from_code, to_code", CASES)
def test_out_reaches_each_code(from_code, to_code):
    deck = step_deck(from_code, to_code)
    assert trace(deck, "out", before=True) == f"t{from_code}"
    assert trace(deck, "out", before=False) == f"t{to_code}"


@pytest.mark.parametrize("from_code, to_code", CASES)
def test_siblings_follow_the_code(from_code, to_code):
    deck = step_deck(from_code, to_code)
    for level, index, side in treedeck.path_pairs(to_code):
        sibling = treedeck.input_nodes(level, index)[1 - side]
        assert trace(deck, sibling, before=False) == f"t{to_code ^ (1 << level)}"


def test_anchor_by_hand():
    # level-5 pair 0 holds taps 0 to 63, and its a1 subtree taps 32 to 63
    assert path.anchor(5, 0, 1, 144) == 32 + 16
    assert path.anchor(5, 0, 1, 0) == 32
    assert path.anchor(0, 72, 1, 0) == 145


def test_edge_and_hold():
    deck = step_deck(0, 144)
    assert re.search(r"^vs7 s7 0 pwl\(0 0\.0 1e-06 0\.0 1\.001e-06 1\.8\)$", deck, re.M)
    assert re.search(r"^vs3 s3 0 0\.0$", deck, re.M)
    assert path.edge_time() == pytest.approx(1.0005e-6)
    assert path.hold_end() - path.edge_time() == pytest.approx(1.5e-6)
    assert "cload out 0 1e-12" in deck


def test_longer_hold_moves_the_stop():
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, ["* no models"], 0, 144, hold=12e-6)
    stop = float(re.search(r"^tran 0\.1n (\S+) ", deck, re.M).group(1))
    assert stop == pytest.approx(1.0005e-6 + 12e-6 + 1e-9)
    assert path.hold_end(12e-6) - path.edge_time() == pytest.approx(12e-6)


@pytest.mark.parametrize("text, value", [("200", 200), ("12000", 12000)])
def test_hold_option(text, value):
    assert path.hold_option(text) == value


@pytest.mark.parametrize("text", ["199", "1.5e3", "", "1500ns"])
def test_bad_hold_option_fails(text):
    with pytest.raises(argparse.ArgumentTypeError, match="hold in ns"):
        path.hold_option(text)


# IDEAL SWITCHES IN NGSPICE
# With ideal switches OUT is the tap behind its Thevenin resistance R k (256 - k) / 256
# into 1 pF, so a step from 0 to 144 settles in ln(144 / 0.5) time constants.
def test_ideal_step_settles_as_rc(tmp_path, ideal_leaf):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    wave, _ = path.run_step(treedeck.stand_in_choice(), setup, 0, 144, tmp_path, leaf=ideal_leaf)
    result = path.step_result(wave, 0, 144, VDD, 144 * LSB)
    tau_ns = UNIT * 144 * 112 / 256 * 1e-12 * 1e9
    assert result["settle_ns"] == pytest.approx(math.log(288) * tau_ns, abs=0.01 * tau_ns)
    assert result["settle_op_ns"] == pytest.approx(result["settle_ns"], abs=0.01 * tau_ns)
    assert result["start_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["out_lsb"] == pytest.approx(0, abs=1e-3)


def test_ideal_operating_point_is_tap(tmp_path, ideal_leaf):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    result = path.run_dc(treedeck.stand_in_choice(), setup, 127, tmp_path, leaf=ideal_leaf)
    assert result["out_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["tap_lsb"] == pytest.approx(0, abs=1e-6)


# WORST
@pytest.mark.parametrize("values, picked", [((120.0, 480.0), 1), ((480.0, 120.0), 0),
                                            ((-0.3, 0.2), 0), ((0.2, -0.3), 1)])
def test_worst_in_both_orders(values, picked):
    results = [{"settle_ns": value, "case": "step"} for value in values]
    assert path.worst(results, "settle_ns") is results[picked]


def test_worst_skips_missing_and_fails_on_none():
    results = [{"settle_ns": None}, {"settle_ns": 3.0}]
    assert path.worst(results, "settle_ns") is results[1]
    with pytest.raises(DeckError, match="no result"):
        path.worst([{"settle_ns": None}], "settle_ns")


# BAD OUTPUT
@pytest.mark.parametrize("name, words", [
    ("path_dc_no_tap.out", "found 0"),
    ("path_dc_twice.out", "found 2"),
    ("path_dc_garbled.out", "not a number"),
    ("path_dc_nan.out", "not finite"),
])
def test_bad_operating_point_output_raises(cases, name, words):
    with pytest.raises(DeckError, match=words):
        path.dc_result((cases / name).read_text(), 127, VDD, name)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        path.step_result(tmp_path / "step.txt", 0, 144, VDD, 144 * LSB)


def test_short_waveform_raises(cases):
    with pytest.raises(DeckError, match="after the waveform ends"):
        path.step_result(cases / "settle_two_scales.txt", 0, 144, VDD, 144 * LSB)


# A wave of the default hold, read as if the hold were longer, has no final window.
def test_hold_past_the_waveform_raises(tmp_path, ideal_leaf):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    wave, _ = path.run_step(treedeck.stand_in_choice(), setup, 0, 144, tmp_path, leaf=ideal_leaf)
    with pytest.raises(DeckError, match="after the waveform ends"):
        path.step_result(wave, 0, 144, VDD, 144 * LSB, hold=2e-6)


def test_failed_run_gives_no_figure(tmp_path):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    with pytest.raises(DeckError):
        path.run_dc(treedeck.stand_in_choice(), setup, 127, tmp_path)


# COMMAND LINE
def test_cli_needs_a_choice(run_module):
    result = run_module("path", "--corner", "tt")
    assert result.returncode == 2
    assert result.stdout == ""


def test_cli_bad_choice_fails(run_module, cases):
    result = run_module("path", "--choice", cases / "path_choice_seven.json", "--corner", "tt")
    assert result.returncode == 1
    assert "8 entries" in result.stderr
    assert "settle" not in result.stdout


def test_cli_unknown_corner_fails(run_module, tmp_path):
    result = run_module("path", "--stand-in", "--corner", "hot", "--out-dir", tmp_path)
    assert result.returncode == 1
    assert "no study corner 'hot'" in result.stderr
    assert not list(tmp_path.iterdir())


def test_ideal_corner_rises_and_falls(tmp_path, ideal_leaf):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    results = path.run_corner(treedeck.stand_in_choice(), setup, tmp_path, steps=[(0, 144), (255, 144)],
                              dc_codes=[127], leaf=ideal_leaf)
    assert [(entry["case"], entry["from"], entry["to"]) for entry in results] == \
        [("step", 0, 144), ("step", 255, 144), ("dc", 127, 127), ("dc", 144, 144)]
    tau_ns = UNIT * 144 * 112 / 256 * 1e-12 * 1e9
    assert results[0]["settle_ns"] == pytest.approx(math.log(144 / 0.5) * tau_ns, abs=0.01 * tau_ns)
    assert results[1]["settle_ns"] == pytest.approx(math.log(111 / 0.5) * tau_ns, abs=0.01 * tau_ns)
    assert path.worst(results[:2], "settle_ns") is results[0]


def test_three_runs_side_by_side_refused(tmp_path):
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    with pytest.raises(DeckError, match="at most 2"):
        path.run_corner(treedeck.stand_in_choice(), setup, tmp_path, jobs=3)


def test_ideal_whole_tree_step_matches_path(tmp_path, ideal_leaf):
    need_ngspice()
    setup = {"vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
    results = path.run_corner(treedeck.stand_in_choice(), setup, tmp_path, steps=[(0, 144)], dc_codes=[],
                              leaf=ideal_leaf, whole=True)
    cases = {entry["case"]: entry for entry in results}
    assert set(cases) == {"step", "tree_step", "dc"}
    tau_ns = UNIT * 144 * 112 / 256 * 1e-12 * 1e9
    assert cases["tree_step"]["settle_ns"] == pytest.approx(math.log(288) * tau_ns, abs=0.01 * tau_ns)
    assert cases["tree_step"]["start_lsb"] == pytest.approx(0, abs=1e-6)


def test_whole_tree_step_deck():
    deck = path.tree_step_deck(treedeck.stand_in_choice(), VDD, UNIT, ["* no models"], 0, 144)
    assert len(re.findall(r"^x\d+_\d+_0 ", deck, re.M)) == 255
    assert re.search(r"^vs4 s4 0 pwl\(", deck, re.M)
    assert not re.search(r"^vs3 s3 0 pwl\(", deck, re.M)
    assert "wrdata step.txt v(out)" in deck


# FORWARD BIAS
ROW = {"kind": "row", "wn": 2, "wp": 4, "ln": 0.15, "lp": 0.15}
SORTED = {"kind": "sorted", "wn": 8, "wp": 16, "ln": 0.15, "lp": 0.25}
BODY_FREE = [(dict(ROW), 1)] * 4 + [(dict(SORTED), 1)] * 4


def steady(volts=None):
    """Every node at code 0: each pair passes its lower input, so node (k, i) sits at tap i 2^(k+1)."""
    import numpy as np
    values = {f"t{tap}": np.full(3, tap * LSB) for tap in range(257)}
    for level in range(8):
        for index in range(treedeck.pair_count(level)):
            values[treedeck.output_node(level, index)] = np.full(3, (index << (level + 1)) * LSB)
    values.update(volts or {})
    return values


# At code 0 a row tree's farthest node, tap 16 r, sits 8 LSB under its centre
# tap, and a sorted pair's a0 and y sit 2^k LSB under its a1.
def test_forward_bias_in_steady_state():
    bias = path.forward_bias(BODY_FREE, steady())
    assert bias[:4] == pytest.approx([8 * LSB] * 4, rel=1e-9)
    assert bias[4:] == [0.0] * 4


@pytest.mark.parametrize("swing", [0.3, -0.3])
def test_forward_bias_of_a_row_node_either_way(swing):
    import numpy as np
    volts = steady({"n1_5": np.array([20 * LSB, 24 * LSB + swing, 20 * LSB])})
    bias = path.forward_bias(BODY_FREE, volts)
    assert bias[1] == pytest.approx(abs(swing), rel=1e-9)
    assert bias[2] == pytest.approx(abs(swing), rel=1e-9)   # n1_5 is an input of pair (2, 2)
    assert bias[0] == pytest.approx(8 * LSB, rel=1e-9)


# A sorted pair's n+ at a1 or y forward-biases its p-well on a0 when a0
# rises above them, its p+ at a0 or y its n-well on a1 when they rise above a1.
# Pair (4, 0) holds a0 = n3_0 (0 V), a1 = n3_1 (16 LSB) and y = n4_0 (0 V).
@pytest.mark.parametrize("node, value, expected", [("n4_0", 0.2, 0.2 - 16 * LSB), ("n4_0", -0.2, 0.2),
                                                   ("n3_1", -0.25, 0.25), ("n3_0", 0.1, 0.1)])
def test_forward_bias_of_a_sorted_pair(node, value, expected):
    import numpy as np
    volts = steady({node: np.array([0.0, value, 0.0])})
    volts[node][[0, 2]] = steady()[node][[0, 2]]
    assert path.forward_bias(BODY_FREE, volts)[4] == pytest.approx(expected, abs=1e-12)


def test_read_nodes(tmp_path):
    nodes = ["t0", "n0_0"]
    (tmp_path / "nodes.txt").write_text(" time v(t0) v(n0_0)\n 0 0 0.1\n 1e-9 0 0.2\n")
    values = path.read_nodes(tmp_path / "nodes.txt", nodes)
    assert list(values["n0_0"]) == [0.1, 0.2]


@pytest.mark.parametrize("text, words", [(" time v(t0)\n 0 0\n 1 0\n", "header"),
                                         (" time v(t0) v(n0_0)\n 0 0 x\n 1 0 0\n", "not 3 numbers"),
                                         (" time v(t0) v(n0_0)\n 0 0 nan\n 1 0 0\n", "finite"),
                                         (" time v(t0) v(n0_0)\n 0 0 0\n", "finite rows")])
def test_bad_nodes_file_fails(tmp_path, text, words):
    (tmp_path / "nodes.txt").write_text(text)
    with pytest.raises(DeckError, match=words):
        path.read_nodes(tmp_path / "nodes.txt", ["t0", "n0_0"])


def test_missing_nodes_file_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        path.read_nodes(tmp_path / "nodes.txt", ["t0"])


def test_bench_rows_of_code_144():
    # the path of 144 sits in row 9; the sibling chains of levels 1 to 3 stay in row 9,
    # and those of levels 4 to 7 start at 144 ^ 16 = 128, 176, 208 and 16
    assert path.bench_rows(BODY_FREE, 144) == [1, 8, 9, 11, 13]
