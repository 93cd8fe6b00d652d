import csv
import importlib.util
import re
from pathlib import Path

import pytest

from ladder_study import dec_bit_bench as bench
from ladder_study.dec_bit_bench import BenchError

_spec = importlib.util.spec_from_file_location(
    "dec_bit_waves", Path(__file__).resolve().parents[1] / "cases" / "dec_bit_waves.py")
waves = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(waves)

NS = 1e-9
VDD = waves.VDD
STOP = waves.STOP * NS
ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "doc" / "study"


def measure(path):
    return bench.bench_figures(bench.read_wave(path, STOP), VDD)


def figures(tmp_path, near=None, far=None):
    return measure(waves.write(tmp_path / "dec_bit.txt", near, far))


# STRAIGHT EDGES
def test_straight_ramps(tmp_path):
    found = figures(tmp_path, far={"s_rise": (1.5, 2.0), "sb_fall": (1.0, 1.0), "s_fall": (2.0, 3.0)})
    rise, fall = found["far"]["rise"], found["far"]["fall"]
    assert rise["delay_s"] == pytest.approx(1.5 * NS, abs=1e-13)
    assert rise["edge_s"] == pytest.approx(1.6 * NS, abs=1e-13)
    assert rise["delay_sb"] == pytest.approx(1.0 * NS, abs=1e-13)
    assert rise["edge_sb"] == pytest.approx(0.8 * NS, abs=1e-13)
    assert rise["skew"] == pytest.approx(0.5 * NS, abs=1e-13)
    assert fall["delay_s"] == pytest.approx(2.0 * NS, abs=1e-13)
    assert fall["edge_s"] == pytest.approx(2.4 * NS, abs=1e-13)
    assert fall["skew"] == pytest.approx(1.0 * NS, abs=1e-13)
    assert found["far"]["summary"]["delay_edge"] == pytest.approx(4.4 * NS, abs=1e-13)
    assert found["near"]["summary"] == pytest.approx({"delay_edge": 2.6 * NS, "skew": 0.0}, abs=1e-13)


# LIMITS
# 5.5 ns of delay and a ramp of 5.5625 or 5.6875 ns, whose 10-90 % edge is
# 4.45 or 4.55 ns, on each tree in turn
@pytest.mark.parametrize("tree", ["near", "far"])
@pytest.mark.parametrize("ramp_ns, good", [(5.5625, True), (5.6875, False)])
def test_delay_edge_limit(tmp_path, tree, ramp_ns, good):
    timing = {"s_rise": (5.5, ramp_ns), "sb_fall": (5.5, 1.0)}
    summary = figures(tmp_path, **{tree: timing})["summary"]
    assert summary["delay_edge"] == pytest.approx((9.95 if good else 10.05) * NS, abs=1e-13)
    assert summary["skew"] < 1e-13
    assert bench.meets(summary) is good


@pytest.mark.parametrize("tree", ["near", "far"])
@pytest.mark.parametrize("gap_ns, good", [(0.98, True), (1.02, False)])
def test_skew_limit(tmp_path, tree, gap_ns, good):
    summary = figures(tmp_path, **{tree: {"sb_rise": (1.0 + gap_ns, 2.0)}})["summary"]
    assert summary["skew"] == pytest.approx(gap_ns * NS, abs=1e-13)
    assert bench.meets(summary) is good


# WORST OF EVERY EDGE, PHASE AND TREE
@pytest.mark.parametrize("tree", ["near", "far"])
@pytest.mark.parametrize("slow", ["s_rise", "s_fall", "sb_fall", "sb_rise"])
def test_worst_delay_edge_whichever_is_slow(tmp_path, tree, slow):
    found = figures(tmp_path, **{tree: {slow: (3.0, 5.0)}})
    assert found["summary"]["delay_edge"] == pytest.approx(7.0 * NS, abs=1e-13)
    other = "far" if tree == "near" else "near"
    assert found[other]["summary"]["delay_edge"] == pytest.approx(2.6 * NS, abs=1e-13)


# A positive gap has S_B late, a negative one S late.
@pytest.mark.parametrize("rise_gap, fall_gap", [(0.3, 0.7), (0.7, 0.3), (-0.3, -0.7), (-0.7, 0.3)])
def test_worst_skew_whichever_edge(tmp_path, rise_gap, fall_gap):
    timing = {"sb_fall": (1.0 + max(rise_gap, 0.0), 2.0), "s_rise": (1.0 - min(rise_gap, 0.0), 2.0),
              "sb_rise": (1.0 + max(fall_gap, 0.0), 2.0), "s_fall": (1.0 - min(fall_gap, 0.0), 2.0)}
    found = figures(tmp_path, far=timing)
    assert found["far"]["rise"]["skew"] == pytest.approx(abs(rise_gap) * NS, abs=1e-13)
    assert found["far"]["fall"]["skew"] == pytest.approx(abs(fall_gap) * NS, abs=1e-13)
    assert found["summary"]["skew"] == pytest.approx(0.7 * NS, abs=1e-13)


@pytest.mark.parametrize("late", ["near", "far"])
def test_one_late_tree_fails_the_whole(tmp_path, late):
    found = figures(tmp_path, **{late: {"sb_rise": (2.5, 2.0)}})
    assert bench.meets(found["near" if late == "far" else "far"]["summary"])
    assert not bench.meets(found["summary"])


# BAD WAVEFORMS
@pytest.mark.parametrize("name, words", [
    ("dec_bit_garbled.txt", "not a number"),
    ("dec_bit_nan.txt", "not finite"),
    ("dec_bit_truncated.txt", "expected 9 fields"),
    ("dec_bit_short.txt", "before 5.4e-08 s"),
    ("dec_bit_header.txt", "header must be"),
    ("dec_bit_backwards.txt", "time does not increase"),
    ("dec_bit_stuck.txt", "no rising crossing"),
    ("dec_bit_swapped.txt", "crossing"),
    ("no_such_wave.txt", "cannot read"),
])
def test_bad_wave_fails(cases, name, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        measure(cases / name)


def test_no_edge_of_d_fails(tmp_path):
    lines = waves.text().splitlines()
    flat = [lines[0]] + [" ".join([row.split()[0], "0"] + row.split()[2:]) for row in lines[1:]]
    path = tmp_path / "flat.txt"
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(BenchError, match="no rising crossing"):
        measure(path)


def test_too_few_samples_fails(tmp_path):
    lines = waves.text().splitlines()
    path = tmp_path / "two.txt"
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(BenchError, match="too few"):
        bench.read_wave(path, 0.0)


# DECK
def test_deck_stop_and_vectors():
    text, stop = bench.read_deck()
    assert stop == pytest.approx(STOP)
    written = re.findall(r"^wrdata dec_bit\.txt (.*)$", text, re.M)
    assert written == [" ".join(bench.COLUMNS[1:])]
    assert "set num_threads=1" in text
    assert re.search(r"^vd d 0 pulse\(0 \{vdd\} 2n 1n 1n 25n 100n\)$", text, re.M)
    assert re.search(r"^xbit d q q_b vdd 0 dec_bit$", text, re.M)


def test_deck_with_two_transients_fails(tmp_path):
    text, _ = bench.read_deck()
    path = tmp_path / "two.sp"
    path.write_text(text.replace("tran 0.025n 54n 0 0.05n", "tran 0.025n 54n 0 0.05n\ntran 0.025n 60n"))
    with pytest.raises(BenchError, match="expected one tran line, found 2"):
        bench.read_deck(path)


@pytest.mark.parametrize("text, value", [("54n", 54e-9), ("1meg", 1e6), ("2.5e-9", 2.5e-9), ("3", 3.0)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["54ns", "1.2.3", "n"])
def test_bad_spice_number(text):
    with pytest.raises(BenchError, match="not a SPICE number"):
        bench.spice_number(text)


# LOAD
def test_slots_hold_the_interleaved_rows():
    rows = [bench.slot_row(slot) for slot in range(16)]
    assert sorted(rows) == list(range(16))
    for row in range(16):
        slot = row // 2 if row % 2 == 0 else 15 - row // 2
        assert rows[slot] == row


def test_load_wires_every_tree(tmp_path):
    lines = bench.load_lines(tmp_path / "tree16.spice", VDD)
    trees = [line.split() for line in lines if line.startswith("xtree")]
    assert len(trees) == 16
    selects = []
    for slot, words in enumerate(trees):
        first = 16 * bench.slot_row(slot)
        assert words[1:17] == [f"t{first + tap}" for tap in range(16)]
        assert words[18:20] == [bench.select_node(slot, "s"), bench.select_node(slot, "sb")]
        assert words[20:] == ["0", "vdd_leaf"] * 3 + ["vdd_leaf", "0", "tree16"]
        selects += words[18:20]
    assert len(set(selects)) == 32
    assert {"near_s", "near_sb", "far_s", "far_sb"} <= set(selects)
    taps = {words[1]: float(words[3]) for words in map(str.split, lines) if words[0].startswith("vt")}
    assert len(taps) == 256
    assert taps["t0"] == 0.0 and taps["t128"] == pytest.approx(VDD / 2)


def test_wiring_estimate():
    totals = bench.wiring_totals()
    assert totals["um"][3] == pytest.approx(2 * 7 * (15.74 - 13.46 + 0.59))
    assert totals["um"][4] == pytest.approx(37.45 - 2.135 + 10.0 + 37.45 + 5.5)
    assert totals["ground"] == pytest.approx(19.73e-15, rel=1e-3)
    assert totals["couple"] == pytest.approx(13.25e-15, rel=1e-3)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_wiring_lines_hold_the_totals(scale):
    lines = [line.split() for line in bench.wiring_lines(scale)]
    totals = bench.wiring_totals()
    ground = sum(float(words[3]) for words in lines if re.fullmatch(r"cw\d+_s[01]", words[0]))
    couple = sum(float(words[3]) for words in lines if words[0].startswith("cx"))
    assert ground == pytest.approx(scale * totals["ground"])
    assert couple == pytest.approx(scale * totals["couple"])
    trunk = [words for words in lines if words[0].startswith("rw") and words[1] == "q"]
    assert len(trunk) == 1 and float(trunk[0][3]) < 10.0


def test_wiring_scale_must_be_a_number():
    with pytest.raises(BenchError, match="wiring scale"):
        bench.wiring_lines(float("nan"))


# NETLISTS
def test_missing_netlists_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bench.check_dut(tmp_path / "dec_bit.spice")
    with pytest.raises(BenchError, match="cannot read"):
        bench.check_tree(tmp_path / "tree16.spice")


@pytest.mark.parametrize("text, words", [
    (".subckt inverter A Y VDD VSS\n.ends\n", "found 0"),
    (".subckt dec_bit D Q_B Q VDD VSS\n.ends\n", "expected 'D Q Q_B VDD VSS'"),
    (".subckt dec_bit D Q Q_B VDD VSS\n.ends\n.subckt dec_bit D Q Q_B VDD VSS\n.ends\n", "found 2"),
])
def test_bad_dut_fails(tmp_path, text, words):
    path = tmp_path / "dec_bit.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(words)):
        bench.check_dut(path)


def test_leaf_netlist_is_a_dut():
    assert bench.check_dut(ROOT / "leaf" / "leaf.spice").name == "leaf.spice"


def test_dut_cases():
    cases = bench.dut_cases([f"first={ROOT / 'leaf' / 'leaf.spice'}", str(ROOT / "leaf" / "leaf.spice")])
    assert list(cases) == ["first", "extracted"]
    for entries in ([f"study={ROOT / 'leaf' / 'leaf.spice'}"], [f"a b={ROOT / 'leaf' / 'leaf.spice'}"]):
        with pytest.raises(BenchError, match="case name"):
            bench.dut_cases(entries)


# COMMAND LINE
def test_command_line_without_netlist_fails(run_module, tmp_path):
    result = run_module("dec_bit_bench", "--dut", tmp_path / "none.spice", "--run-dir", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not list(tmp_path.iterdir())


def test_command_line_unknown_corner_fails(run_module, tmp_path):
    result = run_module("dec_bit_bench", "--dut", ROOT / "leaf" / "leaf.spice", "--tree",
                        ROOT / "netlist" / "tree16.spice", "--corner", "nokit", "--run-dir", tmp_path)
    assert result.returncode == 1
    assert "no study corner 'nokit'" in result.stderr


# RECORDED RESULTS
def rows(name):
    lines = [line for line in (STUDY / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot", "tt_cold"]


@pytest.mark.parametrize("corner", CORNERS)
def test_drawn_cell_meets_at_every_corner(corner):
    found = [row for row in rows("dec_bit.csv") if row["case"] == "extracted" and row["corner"] == corner]
    assert [row["tree"] for row in found] == ["near", "far"]
    for row in found:
        assert float(row["worst_delay_edge_ns"]) < bench.DELAY_EDGE_LIMIT
        assert float(row["worst_skew_ns"]) < bench.SKEW_LIMIT


# The study's bench measured here against the study's own record of it.
@pytest.mark.parametrize("corner", CORNERS)
def test_study_bench_matches_its_record(corner):
    mine = [row for row in rows("dec_bit.csv") if row["case"] == "study" and row["corner"] == corner]
    recorded = [row for row in rows("decoder.csv") if row["pick"] == "yes" and row["corner"] == corner]
    assert len(mine) == 1 and len(recorded) == 1
    assert float(mine[0]["worst_delay_edge_ns"]) == pytest.approx(float(recorded[0]["worst_delay_edge_ns"]), abs=0.01)
    assert float(mine[0]["worst_skew_ns"]) == pytest.approx(float(recorded[0]["worst_skew_ns"]), abs=0.01)
    for edge in ("rise", "fall"):
        for phase, column in (("s", "q"), ("sb", "qb")):
            assert float(mine[0][f"delay_{phase}_{edge}_ns"]) == pytest.approx(
                float(recorded[0][f"delay_{column}_{edge}_ns"]), abs=0.01)
            assert float(mine[0][f"edge_{phase}_{edge}_ns"]) == pytest.approx(
                float(recorded[0][f"edge_{column}_{edge}_ns"]), abs=0.01)
