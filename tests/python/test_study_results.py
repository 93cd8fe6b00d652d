import csv
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[2] / "doc" / "study"
ROW_NS = 1000.0


def rows(name):
    lines = [line for line in (STUDY / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def whole_tree_ns(corner, to_code=None):
    steps = [row for row in rows(f"path_{corner}.csv") if row["case"] == "tree_step"
             and (to_code is None or row["to_code"] == str(to_code))]
    assert steps, f"path_{corner}.csv holds no whole-tree step"
    return max(float(row["settle_to_op_ns"]) for row in steps)


def estimate_ns(corner, code):
    found = [row for row in rows(f"estimate_choice_{corner}.csv") if row["code"] == str(code)]
    assert len(found) == 1
    return float(found[0]["settle_ns"])


# THE CHOSEN TREE'S RECORDED RUNS
@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ff_hot", "tt_cold", "ss_rlow", "ff_rhigh"])
def test_whole_tree_settles_inside_the_row(corner):
    assert whole_tree_ns(corner) < ROW_NS


@pytest.mark.xfail(strict=True, reason="miss:study:cold_crossings")
def test_whole_tree_settles_ss_cold_inside_the_row():
    assert whole_tree_ns("ss_cold") < ROW_NS


# The first study's estimate read 13 to 19 % over the whole tree.
@pytest.mark.xfail(strict=True, reason="miss:study:estimate_body_free")
@pytest.mark.parametrize("corner", ["ss", "ss_cold"])
def test_estimate_within_a_fifth_of_the_whole_tree(corner):
    assert estimate_ns(corner, 144) < 1.2 * whole_tree_ns(corner, 144)


# At 125 C a junction passes current that counts from about 0.4 V of forward bias.
@pytest.mark.xfail(strict=True, reason="miss:study:forward_bias")
@pytest.mark.parametrize("corner", ["ss", "ff_hot"])
def test_no_junction_opens_during_a_step(corner):
    steps = [row for row in rows(f"path_{corner}.csv") if row["case"] == "tree_step"]
    worst = max(float(row[f"forward_v_l{level}"]) for row in steps for level in range(8))
    assert worst < 0.4
