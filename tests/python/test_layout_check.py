import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "layout_check.py"
DAMAGE = ROOT / "tests" / "cases" / "layout_damage.py"
SOURCES = ["leaf", "lib", "designs", "sizing", "checks", "netlist", "Makefile"]
PLACE = re.compile(r"\((-?\d+\.\d+), (-?\d+\.\d+)\) um")


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, so neither the check nor the case scripts can run")
    return path


def run(command, folder=ROOT):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def check(gds, cell, *options):
    result = run([python_exe(), CHECK, gds, cell, *options])
    result.output = result.stdout + result.stderr
    return result


def damage(source, target, cell, *action):
    result = run([python_exe(), DAMAGE, source, target, cell, *action])
    assert result.returncode == 0, result.stdout + result.stderr
    return [tuple(map(float, point)) for point in PLACE.findall(result.stdout)]


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def failed(result, *phrases):
    assert result.returncode != 0, result.output
    assert "ring closed" not in result.output
    for phrase in phrases:
        assert phrase in result.output, result.output


def gaps(result):
    found = re.findall(r"ptap ring is open at (\([^)]*\) um) to (\([^)]*\) um)", result.output)
    return [tuple(map(float, PLACE.match(low).groups() + PLACE.match(high).groups())) for low, high in found]


# BUILD
# Both cells are built once from a copy of the sources, never from a
# committed GDS.
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    python_exe()
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so Magic cannot build the layouts")
    copy = tmp_path_factory.mktemp("layout")
    for name in SOURCES:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, copy / name)
        else:
            shutil.copy2(ROOT / name, copy / name)
    for target in (["layout"], ["build/gds/ladder16.gds", "build/gds/ladder256.gds"]):
        result = run(["make", *target], copy)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return copy


@pytest.fixture
def ladder256(built):
    return built / "build" / "gds" / "ladder256.gds"


# AS BUILT
@pytest.mark.parametrize("cell, units, dummies", [("ladder16", 16, 38), ("ladder256", 256, 68)])
def test_built_cell_passes(built, cell, units, dummies):
    result = check(built / "build" / "gds" / f"{cell}.gds", cell)
    assert result.returncode == 0, result.output
    assert result.stdout == f"layout_check: {cell} {units} units, {dummies} dummies, ring closed\n"


def test_make_target_passes(built):
    result = run(["make", "check-layout"], built)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "layout_check: ladder16 16 units, 38 dummies, ring closed" in result.stdout
    assert "layout_check: ladder256 256 units, 68 dummies, ring closed" in result.stdout


# MISSING DUMMIES
# A missing row-end or dummy-row dummy must not let the next body stand in
# for it, and a corner dummy is beside no unit, so only the frame sees it.
@pytest.mark.parametrize("cell, part, beside", [
    ("ladder256", "row_end_dummy", True),
    ("ladder256", "top_dummy", True),
    ("ladder256", "corner_dummy", False),
    ("ladder16", "row_end_dummy", True),
])
def test_missing_dummy_fails(built, tmp_path, cell, part, beside):
    target = tmp_path / f"{part}.gds"
    centre = damage(built / "build" / "gds" / f"{cell}.gds", target, cell, "drop", part)[0]
    result = check(target, cell)
    failed(result, f"no dummy at {place(centre)}", "resistor bodies, expected")
    if beside:
        failed(result, "has no body at the pitch", f"expected at {place(centre)}")


# A label whose unit is gone falls on a neighbour, which then carries two
# taps, and the unit's place in the grid is empty.
def test_missing_unit_fails(ladder256, tmp_path):
    target = tmp_path / "unit.gds"
    centre = damage(ladder256, target, "ladder256", "drop", "unit")[0]
    failed(check(target, "ladder256"), "share the body at", f"no unit at {place(centre)}")


# RING
def test_missing_ring_segment_fails(ladder256, tmp_path):
    target = tmp_path / "segment.gds"
    centre = damage(ladder256, target, "ladder256", "drop", "ring_segment")[0]
    result = check(target, "ladder256")
    failed(result, "ptap ring is open at")
    assert any(x0 <= centre[0] <= x1 and y0 <= centre[1] <= y1 for x0, y0, x1, y1 in gaps(result)), result.output


def test_slit_ring_fails(ladder256, tmp_path):
    target = tmp_path / "slit.gds"
    low, high = damage(ladder256, target, "ladder256", "slit", "0.1")
    result = check(target, "ladder256")
    failed(result, "ptap ring is open at")
    found = gaps(result)
    assert len(found) == 1, result.output
    x0, y0, x1, y1 = found[0]
    assert low[0] <= x0 < x1 <= high[0] and (y0, y1) == (low[1], high[1]), result.output


# Ptap counts as ring only where it comes within one pitch of the bodies,
# the row pitch above and below them, so a frame 1 nm inside that reach
# passes and one 1 nm beyond it fails.
@pytest.mark.parametrize("offset, phrase", [
    ("-0.001", None),
    ("0.001", "no ptap ring (tap with p implant) within one pitch"),
    ("-12", "lies outside the ptap ring"),
])
def test_ring_reach(built, tmp_path, offset, phrase):
    target = tmp_path / "frame.gds"
    damage(built / "build" / "gds" / "ladder16.gds", target, "ladder16", "frame", "--", offset)
    result = check(target, "ladder16")
    if phrase is None:
        assert result.returncode == 0, result.output
    else:
        failed(result, phrase)


# MOVED BODIES
# Moving one body to either side leaves unequal gaps on the two sides of a
# unit, in both orders. A body off the pitch by 1 nm is just past the limit.
@pytest.mark.parametrize("part, distance", [
    ("row_end_dummy", "0.333"), ("row_end_dummy", "-0.333"),
    ("top_dummy", "0.333"), ("top_dummy", "-0.333"),
    ("unit", "0.333"), ("unit", "-0.333"),
    ("row_end_dummy", "0.001"), ("row_end_dummy", "-0.001"),
])
def test_moved_body_fails(ladder256, tmp_path, part, distance):
    target = tmp_path / "moved.gds"
    centre = damage(ladder256, target, "ladder256", "shift", part, distance)[0]
    result = check(target, "ladder256")
    failed(result, "has no body at the pitch", f"expected at {place(centre)}")


# INPUTS
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    failed(check(path, "ladder256"), f"cannot read {path}")


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes((index * 97 + 13) % 256 for index in range(4096)))
    failed(check(path, "ladder256"), f"cannot read {path}")


def test_truncated_file_fails(ladder256, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(ladder256.read_bytes()[:20000])
    failed(check(path, "ladder256"), f"cannot read {path}")


def test_file_without_labels_fails(ladder256, tmp_path):
    target = tmp_path / "bare.gds"
    damage(ladder256, target, "ladder256", "strip")
    failed(check(target, "ladder256"), "ladder256: no tap labels (T1, T2, ...) on metal 1")


def test_wrong_cell_fails(ladder256):
    failed(check(ladder256, "ladder512"), f"{ladder256} has no cell ladder512")


def test_misses_beyond_the_limit_are_counted(ladder256, tmp_path):
    target = tmp_path / "moved.gds"
    damage(ladder256, target, "ladder256", "shift", "unit", "0.333")
    result = check(target, "ladder256", "--misses", "2")
    failed(result)
    total = int(re.search(r"FAILED with (\d+) misses", result.stderr).group(1))
    assert total > 3
    assert result.stderr.splitlines()[2] == f"layout_check: ladder256: and {total - 2} more"
    assert len(result.stderr.splitlines()) == 4
