import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from ladder_study import area, choose, estimate

_spec = importlib.util.spec_from_file_location(
    "estimate_tables", Path(__file__).resolve().parents[1] / "cases" / "estimate_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

SMALL = {"kind": "tg", "wn": 1.0, "wp": 1.0, "ln": 0.15, "lp": 0.15}
LARGE = {"kind": "tg", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
RON = 1000.0
JUST = 1e-3


def figures(settle, leak, corner="ss"):
    result = {name: {"settle_ns": 100.0, "leak_lsb": 0.0} for name in estimate.CORNER_NAMES}
    result[corner] = {"settle_ns": settle, "leak_lsb": leak}
    return result


# BOUNDS
@pytest.mark.parametrize("settle, ok", [(choose.TARGET_NS * (1 - JUST), True),
                                        (choose.TARGET_NS * (1 + JUST), False)])
def test_settle_bound(settle, ok):
    for corner in estimate.CORNER_NAMES:
        held = all(choose.meets(figures(settle, 0.0, corner), bound) for bound in choose.bounds())
        assert held == ok


@pytest.mark.parametrize("corner, bounded", [("ss", True), ("ff_hot", True), ("tt", False), ("ss_rlow", False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_leak_bound(corner, bounded, sign):
    inside = figures(100.0, sign * choose.LEAK_TARGET_LSB * (1 - JUST), corner)
    outside = figures(100.0, sign * choose.LEAK_TARGET_LSB * (1 + JUST), corner)
    assert all(choose.meets(inside, bound) for bound in choose.bounds())
    assert all(choose.meets(outside, bound) for bound in choose.bounds()) != bounded


# TABLES THAT PUT A TREE ON A BOUND
# The worst settle_ns of a tree rises with a constant on-resistance r, so r
# is bisected until the worst code lands on the target.
def ron_for(folder, spec, corner, target):
    folder.mkdir(exist_ok=True)

    def slowest(ron):
        tables.write(folder, spec, corner, ron=ron)
        settle, _ = estimate.estimate(estimate.load_levels(folder, tables.uniform(spec), corner), folder=folder)
        return float(np.max(settle))

    low, high = 1.0, 1e6
    assert slowest(low) < target < slowest(high)
    for _ in range(60):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if slowest(middle) < target else (low, middle)
    return (low * high) ** 0.5


def write_pair(folder, small_ron=RON, small_leak=tables.no_leak, corner="ss_cold"):
    tables.write_corners(folder, LARGE, ron=RON)
    for name in estimate.CORNER_NAMES:
        ron = small_ron if name == corner else RON
        leak = small_leak if name == corner else tables.no_leak
        tables.write(folder, SMALL, name, ron=ron, leak=leak)


def search(folder, monkeypatch):
    monkeypatch.setattr(choose, "COUNTS", (1,))
    return choose.search(choose.Candidates(folder))


@pytest.mark.parametrize("shift, all_small", [(-JUST, True), (JUST, False)])
def test_choice_follows_the_settle_bound(tmp_path, monkeypatch, shift, all_small):
    ron = ron_for(tmp_path / "probe", SMALL, "ss_cold", choose.TARGET_NS * (1 + shift))
    write_pair(tmp_path, small_ron=ron)
    tree, missed = search(tmp_path, monkeypatch)
    assert missed == []
    small = estimate.spec_key(SMALL)
    assert all(key == small for key, _ in tree) == all_small
    worst = choose.Candidates(tmp_path).figures(tree)
    assert max(worst[corner]["settle_ns"] for corner in estimate.CORNER_NAMES) < choose.TARGET_NS


# A current out of the upper input of the level-7 pair, which only the tap
# shift carries, so the leak is the same whatever the other levels hold.
@pytest.mark.parametrize("shift, all_small", [(-JUST, True), (JUST, False)])
def test_choice_follows_the_leak_bound(tmp_path, monkeypatch, shift, all_small):
    def unit_leak(level, side):
        return (0.0, 1e-9, 0.0) if level == 7 and side == "low" else (0.0, 0.0, 0.0)

    probe = tmp_path / "probe"
    probe.mkdir()
    tables.write(probe, SMALL, "ff_hot", leak=unit_leak)
    _, leak = estimate.estimate(estimate.load_levels(probe, tables.uniform(SMALL), "ff_hot"), folder=probe)
    scale = choose.LEAK_TARGET_LSB * (1 + shift) / np.max(np.abs(leak))

    def leak_at_bound(level, side):
        return tuple(scale * value for value in unit_leak(level, side))

    write_pair(tmp_path, small_leak=leak_at_bound, corner="ff_hot")
    tree, missed = search(tmp_path, monkeypatch)
    assert missed == []
    small = estimate.spec_key(SMALL)
    assert all(key == small for key, _ in tree) == all_small
    if not all_small:
        assert tree[7][0] == estimate.spec_key(LARGE)


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_least_area_wins_in_either_order(tmp_path, monkeypatch, first, second):
    tables.write_corners(tmp_path, first)
    tables.write_corners(tmp_path, second)
    tree, _ = search(tmp_path, monkeypatch)
    assert all(key == estimate.spec_key(SMALL) for key, _ in tree)
    assert area.area_um2(SMALL) < area.area_um2(LARGE)


# MISSED CORNER
# Neither leaf settles in time at ss_cold, so that corner is missed and the
# faster leaf is chosen although it is the larger.
def test_missed_corner_takes_the_best_figure(tmp_path, monkeypatch):
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, LARGE)
    tables.write(tmp_path, SMALL, "ss_cold", ron=400e3)
    tables.write(tmp_path, LARGE, "ss_cold", ron=200e3)
    tree, missed = search(tmp_path, monkeypatch)
    assert missed == [("ss_cold", "settle_ns", choose.TARGET_NS)]
    assert all(key == estimate.spec_key(LARGE) for key, _ in tree)


# THROUGH THE COMMAND
def test_command_writes_the_choice(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL)
    out = tmp_path / "choice.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out)
    assert result.returncode == 0, result.stderr
    choice = json.loads(out.read_text())
    assert choice["command"].startswith("python3 -m ladder_study.choose ")
    assert len(choice["levels"]) == 8
    assert choice["levels"][0] == {"spec": SMALL, "count": 1}
    assert set(choice["corners"]) == set(estimate.CORNER_NAMES)
    assert "ss_cold" in result.stdout
    assert estimate.read_choice(out) == choice["levels"]


def test_command_marks_a_missed_corner(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL)
    tables.write(tmp_path, SMALL, "ss_cold", ron=400e3)
    out = tmp_path / "choice.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out)
    assert result.returncode == 1
    assert json.loads(out.read_text())["corners"]["ss_cold"]["missed"] == ["settle_ns"]


def test_leaf_without_every_corner_is_left_out(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL, corners=["tt", "ss"])
    result = run_module("choose", "--tables", tmp_path, "--out", tmp_path / "choice.json")
    assert result.returncode == 2
    assert "no leaf" in result.stderr
    assert not (tmp_path / "choice.json").exists()


def test_nan_in_a_candidate_fails(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL)
    path = tmp_path / tables.name(SMALL, "ff_hot")
    data = json.loads(path.read_text())
    data["leak"]["6"]["low"]["i_a1"][3] = float("nan")
    path.write_text(json.dumps(data))
    result = run_module("choose", "--tables", tmp_path, "--out", tmp_path / "choice.json")
    assert result.returncode == 2
    assert "finite" in result.stderr


def test_command_bounds_only_the_named_corners(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL, corners=["tt", "ss"])
    out = tmp_path / "choice.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out, "--corner", "ss", "--corner", "tt")
    assert result.returncode == 0, result.stderr
    choice = json.loads(out.read_text())
    assert list(choice["corners"]) == ["tt", "ss"]
    assert choice["not_run"] == [name for name in estimate.CORNER_NAMES if name not in ("tt", "ss")]


def test_tied_leaves_compare_every_drawing(tmp_path):
    iso = {"kind": "iso", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, iso, levels=range(5))
    candidates = choose.Candidates(tmp_path)
    tree = tuple((estimate.spec_key(SMALL), 1) for _ in range(8))
    rows = choose.tied_comparison(candidates, tree)
    assert [row["spec"] for row in rows] == [iso]
    assert rows[0]["leaf_um2"]["islands"] > rows[0]["leaf_um2"]["shared"]
    assert rows[0]["tree_um2"]["islands"] > rows[0]["tree_um2"]["shared"]
    assert rows[0]["y_farad"] == tables.CAPS["y"]


# LEAK BOUND OF AN ATTEMPT
@pytest.mark.parametrize("corner", choose.LEAK_CORNERS)
@pytest.mark.parametrize("sign", [1, -1])
def test_given_leak_bound(corner, sign):
    rows = choose.bounds(leak_bound=0.1)
    assert all(choose.meets(figures(100.0, sign * 0.1 * (1 - JUST), corner), bound) for bound in rows)
    assert not all(choose.meets(figures(100.0, sign * 0.1 * (1 + JUST), corner), bound) for bound in rows)


def test_dropped_leak_bound_keeps_settling():
    rows = choose.bounds(leak_bound=None)
    assert {name for _, name, _ in rows} == {"settle_ns"}
    assert all(choose.meets(figures(100.0, 10.0, "ff_hot"), bound) for bound in rows)
    assert not all(choose.meets(figures(choose.TARGET_NS * (1 + JUST), 0.0, "ss_cold"), bound) for bound in rows)


@pytest.mark.parametrize("text, value", [("0.1", 0.1), ("5e-2", 0.05), ("none", "none")])
def test_leak_bound_option(text, value):
    assert choose.leak_bound_option(text) == value


@pytest.mark.parametrize("text", ["0", "-0.1", "nan", "inf", "abc", "", "None"])
def test_garbled_leak_bound_fails(text):
    with pytest.raises(choose.argparse.ArgumentTypeError):
        choose.leak_bound_option(text)


@pytest.mark.parametrize("shift, all_small", [(-JUST, True), (JUST, False)])
def test_choice_follows_a_given_leak_bound(tmp_path, monkeypatch, shift, all_small):
    def unit_leak(level, side):
        return (0.0, 1e-9, 0.0) if level == 7 and side == "low" else (0.0, 0.0, 0.0)

    probe = tmp_path / "probe"
    probe.mkdir()
    tables.write(probe, SMALL, "ss", leak=unit_leak)
    _, leak = estimate.estimate(estimate.load_levels(probe, tables.uniform(SMALL), "ss"), folder=probe)
    scale = 0.1 * (1 + shift) / np.max(np.abs(leak))

    def leak_at_bound(level, side):
        return tuple(scale * value for value in unit_leak(level, side))

    write_pair(tmp_path, small_leak=leak_at_bound, corner="ss")
    monkeypatch.setattr(choose, "COUNTS", (1,))
    tree, missed = choose.search(choose.Candidates(tmp_path), leak_bound=0.1)
    assert missed == []
    assert all(key == estimate.spec_key(SMALL) for key, _ in tree) == all_small

    tree, missed = choose.search(choose.Candidates(tmp_path), leak_bound=None)
    assert missed == []
    assert all(key == estimate.spec_key(SMALL) for key, _ in tree)


# KINDS PER LEVEL
@pytest.mark.parametrize("text, kinds", [
    ("0-4=iso", {level: ("iso",) for level in range(5)}),
    ("7=tg,bulk", {7: ("tg", "bulk")}),
    ("0-7=nw", {level: ("nw",) for level in range(8)}),
])
def test_kinds_option(text, kinds):
    assert choose.kinds_option(text) == kinds


@pytest.mark.parametrize("text", ["0-4", "=iso", "0-4=", "8=tg", "4-0=tg", "0-8=tg", "a-b=tg",
                                  "-1=tg", "0-4=foo", "0-4=tg,tg", "0-4=tg,"])
def test_garbled_kinds_fail(text):
    with pytest.raises(choose.argparse.ArgumentTypeError):
        choose.kinds_option(text)


def test_kinds_given_twice_fail():
    with pytest.raises(choose.ChoiceError, match="level 4"):
        choose.merge_kinds([choose.kinds_option("0-4=iso"), choose.kinds_option("4-7=tg")])


def test_attempts_keep_tied_leaves_on_levels_0_to_4():
    for name, attempt in choose.ATTEMPTS.items():
        for level, kinds in attempt["kinds"].items():
            assert level < 5 or not {"iso", "nw"} & set(kinds), name


BULK = {"kind": "bulk", "wn": 4.0, "wp": 8.0, "ln": 0.15, "lp": 0.25}


@pytest.mark.parametrize("allowed, chosen", [("tg", SMALL), ("bulk", BULK)])
def test_choice_keeps_to_the_allowed_kind(tmp_path, monkeypatch, allowed, chosen):
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, BULK)
    monkeypatch.setattr(choose, "COUNTS", (1,))
    candidates = choose.Candidates(tmp_path, kinds=choose.kinds_option(f"0-7={allowed}"))
    tree, _ = choose.search(candidates)
    assert all(key == estimate.spec_key(chosen) for key, _ in tree)


def test_tied_lower_levels_take_the_tied_leaf(tmp_path, monkeypatch):
    iso = {"kind": "iso", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, iso, levels=range(5))
    monkeypatch.setattr(choose, "COUNTS", (1,))
    candidates = choose.Candidates(tmp_path, kinds=choose.ATTEMPTS["iso_lower"]["kinds"])
    tree, _ = choose.search(candidates, leak_bound=None)
    assert [key[0] for key, _ in tree] == ["iso"] * 5 + ["tg"] * 3


def test_kind_without_tables_fails(tmp_path):
    tables.write_corners(tmp_path, SMALL)
    with pytest.raises(choose.ChoiceError, match="no leaf of kind nw .* level 0"):
        choose.Candidates(tmp_path, kinds=choose.ATTEMPTS["nw_lower"]["kinds"])


def test_kind_without_tables_at_its_levels_fails(tmp_path):
    iso = {"kind": "iso", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, iso, levels=range(5))
    with pytest.raises(choose.ChoiceError, match="level 5"):
        choose.Candidates(tmp_path, kinds=choose.kinds_option("0-7=iso"))


def test_kinds_without_a_uniform_tree_fail(tmp_path):
    iso = {"kind": "iso", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, BULK)
    tables.write_corners(tmp_path, iso, levels=range(5))
    kinds = choose.merge_kinds([choose.kinds_option("0-1=tg"), choose.kinds_option("2-4=iso"),
                                choose.kinds_option("5-7=bulk")])
    with pytest.raises(choose.ChoiceError, match="no tree"):
        choose.search(choose.Candidates(tmp_path, kinds=kinds))


# RESTARTS
@pytest.mark.parametrize("text, value", [("1", 1), ("16", 16)])
def test_restarts_option(text, value):
    assert choose.restarts_option(text) == value


@pytest.mark.parametrize("text", ["0", "-2", "1.5", "", "many"])
def test_garbled_restarts_fail(text):
    with pytest.raises(choose.argparse.ArgumentTypeError):
        choose.restarts_option(text)


# With as many restarts as trees every tree starts a descent, so the result
# can only be as good as one descent or better, and never fails for want of
# trees.
def test_restarts_never_lose(tmp_path, monkeypatch):
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, LARGE)
    tables.write(tmp_path, SMALL, "ss_cold", ron=lambda volts: 300e3 + 200e3 * np.sin(np.pi * volts / 1.62))
    tables.write(tmp_path, LARGE, "ss_cold", ron=200e3)
    monkeypatch.setattr(choose, "COUNTS", (1,))
    candidates = choose.Candidates(tmp_path)
    single, missed = choose.search(candidates)
    many, missed_many = choose.search(candidates, restarts=10 ** 6)
    assert missed == missed_many == [("ss_cold", "settle_ns", choose.TARGET_NS)]
    figure = {tree: candidates.figure(tree, "ss_cold")["settle_ns"] for tree in (single, many)}
    assert figure[many] <= figure[single]


# ATTEMPTS THROUGH THE COMMAND
def test_command_writes_an_attempt(run_module, tmp_path):
    iso = {"kind": "iso", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, iso, levels=range(5))
    out = tmp_path / "attempt.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out, "--attempt", "iso_lower")
    assert result.returncode == 0, result.stderr
    attempt = json.loads(out.read_text())
    assert attempt["command"].endswith("--attempt iso_lower")
    assert attempt["attempt"] == "iso_lower"
    assert attempt["leak_bound_lsb"] is None
    assert all(figures["bounded"] == ["settle_ns"] for figures in attempt["corners"].values())
    assert attempt["kinds_by_level"]["0"] == ["iso"] and attempt["kinds_by_level"]["7"] == ["tg", "bulk"]
    assert [entry["spec"]["kind"] for entry in attempt["levels"]] == ["iso"] * 5 + ["tg"] * 3


def test_command_takes_a_leak_bound_and_kinds(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL)
    out = tmp_path / "choice.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out, "--leak-bound", "0.2", "--kinds", "0-7=tg")
    assert result.returncode == 0, result.stderr
    choice = json.loads(out.read_text())
    assert choice["leak_bound_lsb"] == 0.2
    assert "attempt" not in choice
    assert choice["corners"]["ff_hot"]["bounded"] == ["settle_ns", "leak_lsb"]


def test_default_choice_has_no_attempt_keys(run_module, tmp_path):
    tables.write_corners(tmp_path, SMALL)
    out = tmp_path / "choice.json"
    assert run_module("choose", "--tables", tmp_path, "--out", out).returncode == 0
    choice = json.loads(out.read_text())
    assert choice["leak_bound_lsb"] == choose.LEAK_TARGET_LSB
    assert "attempt" not in choice and "kinds_by_level" not in choice


@pytest.mark.parametrize("arguments, message", [
    (["--attempt", "settle_first", "--leak-bound", "0.1"], "names its own"),
    (["--attempt", "iso_lower", "--kinds", "0-4=nw"], "names its own"),
    (["--attempt", "leak_0p1", "--restarts", "4"], "names its own"),
    (["--attempt", "no_such"], "invalid choice"),
    (["--restarts", "0"], "1 or more"),
    (["--restarts", "two"], "whole number"),
    (["--leak-bound", "-1"], "positive"),
    (["--kinds", "0-9=tg"], "rising range"),
    (["--kinds", "0-4=tg", "--kinds", "3-7=tg"], "level 3"),
    (["--kinds", "0-7=nw"], "no leaf of kind nw"),
])
def test_command_refuses_bad_attempts(run_module, tmp_path, arguments, message):
    tables.write_corners(tmp_path, SMALL)
    out = tmp_path / "choice.json"
    result = run_module("choose", "--tables", tmp_path, "--out", out, *arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


# BODY-FREE SEARCH
def test_cold_crossings_held_first():
    rows = choose.bounds()
    plain = choose.priority(rows)
    held = choose.priority(rows, choose.COLD_CORNERS)
    assert plain.index(("ff_hot", "leak_lsb", choose.LEAK_TARGET_LSB)) < plain.index(
        ("ss_cold", "settle_ns", choose.TARGET_NS))
    assert [row[0] for row in held[:5]] == ["tt", "ss", "ff", "ss_cold", "tt_cold"]
    assert held.index(("ss", "leak_lsb", choose.LEAK_TARGET_LSB)) < held.index(
        ("ff_hot", "leak_lsb", choose.LEAK_TARGET_LSB))
    assert sorted(held) == sorted(plain)


# With the cold crossing held first, a tree that meets it wins over one that
# meets the ff_hot leak bound instead.
def test_held_cold_crossing_outranks_the_hot_leak(tmp_path, monkeypatch):
    tables.write_corners(tmp_path, SMALL)
    tables.write_corners(tmp_path, LARGE)
    tables.write(tmp_path, SMALL, "ss_cold", ron=400e3)
    tables.write(tmp_path, LARGE, "ff_hot", leak=lambda level, side: (0.0, 1e-6, 0.0))
    monkeypatch.setattr(choose, "COUNTS", (1,))
    candidates = choose.Candidates(tmp_path)
    plain, missed = choose.search(candidates)
    assert missed == [("ss_cold", "settle_ns", choose.TARGET_NS)]
    held, missed = choose.search(candidates, first=choose.COLD_CORNERS)
    assert missed == [("ff_hot", "leak_lsb", choose.LEAK_TARGET_LSB)]
    assert {key for key, _ in held} == {estimate.spec_key(LARGE)}


def test_unit_length_replaces_the_unit(tmp_path, monkeypatch):
    tables.write_corners(tmp_path, SMALL)
    monkeypatch.setattr(choose.study_corners, "unit_ohm", lambda entry, length: 100.0 * length)
    candidates = choose.Candidates(tmp_path, unit_length=2.42)
    assert candidates.ohm["ss"] == pytest.approx(242.0 + estimate.WIRING_OHM, rel=1e-12, abs=0)
    assert choose.Candidates(tmp_path).ohm["ss"] == pytest.approx(600.26 + estimate.WIRING_OHM, rel=1e-12, abs=0)


def test_bad_unit_length_fails(tmp_path):
    tables.write_corners(tmp_path, SMALL)
    with pytest.raises(choose.ChoiceError, match="unit length"):
        choose.Candidates(tmp_path, unit_length=-1.0)


def test_body_free_attempts_hold_the_cold_crossings():
    for name in ("body_free", "string_418"):
        assert choose.ATTEMPTS[name]["first"] == choose.COLD_CORNERS
        assert choose.ATTEMPTS[name]["leak_bound"] == choose.LEAK_TARGET_LSB
    assert choose.ATTEMPTS["string_418"]["unit_length"] < 3.19


# A row tree's summary names its wells; the wells of a local tree are shared,
# so its area counts the band once, not the leaves.
def test_summary_of_a_row_tree(tmp_path):
    row = {"kind": "row", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    high = {"kind": "sorted", "wn": 4.0, "wp": 8.0, "ln": 0.15, "lp": 0.18}
    for corner in estimate.CORNER_NAMES:
        tables.write(tmp_path, row, corner, levels=range(4), well=0.0)
        tables.write(tmp_path, high, corner, levels=range(4, 8), ron_sides=(RON, RON))
    tree = tuple([(estimate.spec_key(row), 1)] * 4 + [(estimate.spec_key(high), 1)] * 4)
    result = choose.summary(tmp_path, tree, [], "test")
    assert result["local_wells"]["band_um"] == pytest.approx(area.local_wells(result["levels"])["band_um"])
    assert set(result["local_wells"]["per_corner"]) == set(estimate.CORNER_NAMES)
    assert result["local_tree"]["local_tree_um2"] == pytest.approx(
        result["local_wells"]["band_um"] * area.ROW_HEIGHT, rel=1e-12, abs=0)


def test_settle_target_of_an_attempt():
    rows = choose.bounds(target=1000.0)
    assert {limit for _, name, limit in rows if name == "settle_ns"} == {1000.0}
    assert choose.ATTEMPTS["settle_1000"]["target_ns"] == 1000.0
    assert choose.ATTEMPTS["settle_1000"]["first"] == choose.COLD_CORNERS


# The small tree settles ss_cold in 900 ns, between the two targets, so only
# the higher target lets it win over the larger tree.
@pytest.mark.parametrize("target, all_small", [(choose.TARGET_NS, False), (1000.0, True)])
def test_search_takes_the_target(tmp_path, monkeypatch, target, all_small):
    ron = ron_for(tmp_path / "probe", SMALL, "ss_cold", 900.0)
    write_pair(tmp_path, small_ron=ron)
    monkeypatch.setattr(choose, "COUNTS", (1,))
    tree, missed = choose.search(choose.Candidates(tmp_path), target=target)
    assert missed == []
    assert all(key == estimate.spec_key(SMALL) for key, _ in tree) == all_small
