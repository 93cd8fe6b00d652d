import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ladder_study import estimate

_spec = importlib.util.spec_from_file_location(
    "estimate_tables", Path(__file__).resolve().parents[1] / "cases" / "estimate_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

TG = {"kind": "tg", "wn": 4.0, "wp": 8.0, "ln": 0.15, "lp": 0.18}
CURRENT = 1e-7  # A
R_SS = 600.26 + 8.30  # unit plus wiring at ss, ohm
LSB_SS = 1.62 / 256


def run(folder, corner="ss", levels=None):
    levels = levels or tables.uniform(TG)
    return estimate.estimate(estimate.load_levels(folder, levels, corner), load=estimate.no_load())


def only_level(level, low, high=(0.0, 0.0, 0.0)):
    def leak(at, side):
        if at != level:
            return 0.0, 0.0, 0.0
        return low if side == "low" else high
    return leak


# LEAKAGE BY HAND
# One current drawn from the upper input of the level-7 pair on the low side
# only.  Code 100 puts that input on T228: G(100, 228) = R 100 28 / 256.
def test_one_current_moves_the_tap_by_transfer(tmp_path):
    tables.write(tmp_path, TG, "ss", leak=only_level(7, (0.0, CURRENT, 0.0)))
    _, leak = run(tmp_path)
    assert leak[100] == pytest.approx(-CURRENT * R_SS * 100 * 28 / 256 / LSB_SS, rel=1e-12, abs=0)
    assert leak[0] == 0.0        # G(0, 128) = 0
    assert leak[200] == 0.0      # bit 7 set, high side carries nothing


# Level 0 on the low side draws I from every odd tap.  At code 128 the sum
# of G(128, t) over odd t is R 128 (4096 + 4096) / 256 = 4096 R.
def test_every_pair_of_a_level_counts(tmp_path):
    tables.write(tmp_path, TG, "ss", leak=only_level(0, (0.0, CURRENT, 0.0)))
    _, leak = run(tmp_path)
    assert leak[128] == pytest.approx(-CURRENT * 4096 * R_SS / LSB_SS, rel=1e-12, abs=0)


# An off gate passing I from the far input into y.  At code 127 the low side
# holds: I leaves T255 and enters T127, and flows down all eight on-gates
# (r each) to T127, so OUT rises.  With the sides swapped, code 127 sees I
# leave y and return into a0 below the level-7 gate only, so OUT falls by I r.
def test_side_sets_the_sign(tmp_path):
    ron = 2000.0
    forward = (0.0, CURRENT, -CURRENT)
    backward = (-CURRENT, 0.0, CURRENT)
    tables.write(tmp_path, TG, "ss", ron=ron, leak=only_level(7, forward, backward))
    _, leak = run(tmp_path)
    raised = CURRENT * (R_SS * 127 * 129 / 256 - R_SS * 127 * 1 / 256 + 8 * ron) / LSB_SS
    assert leak[127] == pytest.approx(raised, rel=1e-12, abs=0)
    assert leak[127] > 0

    tables.write(tmp_path, TG, "ss", ron=ron, leak=only_level(7, backward, forward))
    _, leak = run(tmp_path)
    assert leak[127] == pytest.approx(-CURRENT * ron / LSB_SS, rel=1e-12, abs=0)
    assert leak[127] < 0


def test_count_multiplies_currents(tmp_path):
    tables.write(tmp_path, TG, "ss", leak=only_level(7, (0.0, CURRENT, 0.0)))
    levels = tables.uniform(TG)
    levels[7]["count"] = 3
    _, leak = run(tmp_path, levels=levels)
    assert leak[100] == pytest.approx(-3 * CURRENT * R_SS * 100 * 28 / 256 / LSB_SS, rel=1e-12, abs=0)


# SETTLING BY HAND
# With next to no capacitance in the tree the string is stiff, and code 128
# settles as 1 pF behind 64 R and eight on-gates, from the larger step of 128
# LSB (from code 0).
TINY_CAPS = {"a_on": 1e-18, "a_off": 1e-18, "y": 1e-18}


def test_single_pole_of_a_stiff_string(tmp_path):
    ron = 3000.0
    tables.write(tmp_path, TG, "ss", ron=ron, caps=TINY_CAPS)
    settle, _ = run(tmp_path)
    tau = (64 * R_SS + 8 * ron) * (1e-12 + 1e-18)
    assert settle[128] == pytest.approx(tau * math.log(128 / 0.5) * 1e9, rel=1e-3)
    tau_127 = (127 * 129 / 256 * R_SS + 8 * ron) * (1e-12 + 1e-18)
    assert settle[127] == pytest.approx(tau_127 * math.log(128 / 0.5) * 1e9, rel=1e-3)


def test_counts_divide_resistance(tmp_path):
    ron = 3000.0
    tables.write(tmp_path, TG, "ss", ron=ron, caps=TINY_CAPS)
    levels = tables.uniform(TG)
    levels[0]["count"] = 2
    settle, _ = run(tmp_path, levels=levels)
    tau = (64 * R_SS + ron / 2 + 7 * ron) * (1e-12 + 1e-18)
    assert settle[128] == pytest.approx(tau * math.log(256) * 1e9, rel=1e-3)


def big_parts(folder, ron=3000.0):
    tables.write(folder, TG, "ss", ron=ron, caps=BIG_CAPS)
    levels = estimate.load_levels(folder, tables.uniform(TG), "ss")
    return [estimate.level_parts(entry["table"], level, R_SS) for level, entry in enumerate(levels)]


@pytest.mark.parametrize("starts", [(0, 255), (255, 0)])
def test_slower_start_is_taken(tmp_path, starts):
    parts = big_parts(tmp_path)
    both = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, starts=starts)
    low = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, starts=(0,))
    high = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, starts=(255,))
    assert np.array_equal(both, np.maximum(low, high))
    assert low[200] > high[200] and high[60] > low[60]


def test_own_code_does_not_move(tmp_path):
    parts = big_parts(tmp_path)
    settle = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, starts=(77,))
    assert settle[77] == 0.0 and settle[78] > 0.0


# Taps: 128 (40 + 20) fF.  Nodes of levels 0 to 6 off the path: 120
# selected at 60 + 40 fF and 127 unselected at 60 + 20 fF.
def test_string_capacitance_by_hand(tmp_path):
    parts = big_parts(tmp_path)
    assert estimate.string_farad(parts, [1] * 8) == pytest.approx(7.68e-12 + 12e-12 + 10.16e-12, rel=1e-12, abs=0)


def test_all_modes_leave_no_residual():
    codes = np.arange(256)
    assert np.allclose(estimate.residual_ohm(R_SS, codes, modes=255), 0.0, atol=1e-6)
    kept = estimate.residual_ohm(R_SS, codes)
    assert np.all(kept <= estimate.source_ohm(R_SS, codes)) and kept[128] > 0


def test_unsettled_step_raises(tmp_path):
    tables.write(tmp_path, TG, "ss", ron=1e12)
    with pytest.raises(ValueError, match="has not settled"):
        run(tmp_path)


def test_ron_is_read_at_the_code_voltage(tmp_path):
    tables.write(tmp_path, TG, "ss", ron=lambda volts: 1000.0 + 2000.0 * volts)
    low_ron, _ = run(tmp_path)
    tables.write(tmp_path, TG, "ss", ron=1000.0 + 2000.0 * 64 * LSB_SS)
    flat, _ = run(tmp_path)
    assert low_ron[64] == pytest.approx(flat[64], rel=1e-12, abs=0)
    assert low_ron[200] > flat[200]


# WORST CODE
@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_does_not_depend_on_order(first, second):
    values = np.zeros(256)
    values[10], values[200] = first, second
    assert estimate.worst(values) == (3.0, 10 if first > second else 200)
    assert estimate.worst(-values, absolute=True) == (-3.0, 10 if first > second else 200)


def test_worst_refuses_nan():
    values = np.zeros(256)
    values[5] = np.nan
    with pytest.raises(ValueError):
        estimate.worst(values)


# BROKEN TABLES
def test_missing_table_raises(tmp_path):
    tables.write(tmp_path, TG, "tt")
    with pytest.raises(estimate.TableError, match="no table"):
        run(tmp_path, corner="ss")


def test_missing_level_raises(tmp_path):
    tables.write(tmp_path, TG, "ss", levels=range(5))
    with pytest.raises(estimate.TableError, match="level 5"):
        run(tmp_path)


@pytest.mark.parametrize("place", ["ron", "leak", "cap", "unit"])
def test_nan_raises(tmp_path, place):
    data = tables.table(TG, "ss")
    if place == "ron":
        data["ron"]["ohms"][7] = float("nan")
    elif place == "leak":
        data["leak"]["3"]["high"]["i_y"][20] = float("nan")
    elif place == "cap":
        data["cap"]["y"] = float("nan")
    else:
        data["unit_ohm"] = float("nan")
    (tmp_path / tables.name(TG, "ss")).write_text(json.dumps(data))
    with pytest.raises(estimate.TableError, match="finite"):
        run(tmp_path)


def test_garbled_table_raises(tmp_path):
    (tmp_path / tables.name(TG, "ss")).write_text('{"spec": {"kind": "tg", "wn": 4')
    with pytest.raises(estimate.TableError, match="cannot read"):
        run(tmp_path)


def test_short_voltage_grid_raises(tmp_path):
    data = tables.table(TG, "ss")
    data["ron"]["volts"] = data["ron"]["volts"][:-4]
    data["ron"]["ohms"] = data["ron"]["ohms"][:-4]
    (tmp_path / tables.name(TG, "ss")).write_text(json.dumps(data))
    with pytest.raises(estimate.TableError, match="covers"):
        run(tmp_path)


def test_wrong_corner_voltage_raises(tmp_path):
    data = tables.table(TG, "ss")
    data["corner"]["vdd"] = 1.8
    (tmp_path / tables.name(TG, "ss")).write_text(json.dumps(data))
    with pytest.raises(estimate.TableError, match="1.62"):
        run(tmp_path)


# THROUGH THE COMMAND
def test_command_writes_every_corner(run_module, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    tables.write_corners(folder, TG)
    choice = tmp_path / "trial.json"
    choice.write_text(json.dumps({"levels": tables.uniform(TG)}))
    result = run_module("estimate", choice, "--tables", folder, "--out-dir", tmp_path)
    assert result.returncode == 0, result.stderr
    for corner in estimate.CORNER_NAMES:
        lines = (tmp_path / f"estimate_trial_{corner}.csv").read_text().splitlines()
        assert lines[0].startswith("# python3 -m ladder_study.estimate ")
        rows = [line for line in lines if not line.startswith("#")]
        assert rows[0] == "code,settle_ns,leak_lsb"
        assert len(rows) == 257


@pytest.mark.parametrize("text, ok", [("0", True), ("255", True), ("256", False), ("-1", False), ("two", False)])
def test_string_modes_option(text, ok):
    if ok:
        assert estimate.modes_option(text) == int(text)
    else:
        with pytest.raises(Exception, match="string modes"):
            estimate.modes_option(text)


def test_stiff_string_is_faster(tmp_path):
    parts = big_parts(tmp_path)
    loaded = estimate.settle_network(parts, [1] * 8, R_SS, 1.62)
    stiff = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, modes=0)
    assert np.all(stiff[1:] < loaded[1:])
    assert loaded[128] > 3 * stiff[128]


def test_command_fails_without_a_corner(run_module, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    tables.write_corners(folder, TG, corners=["tt", "ss"])
    choice = tmp_path / "trial.json"
    choice.write_text(json.dumps({"levels": tables.uniform(TG)}))
    result = run_module("estimate", choice, "--tables", folder, "--out-dir", tmp_path)
    assert result.returncode != 0
    assert "no table" in result.stderr
    assert not list(tmp_path.glob("*.csv"))


# SECOND SIMULATION
# The same tree as a linear network in ngspice: the string, one resistor per
# on-gate, no off-gate, and every table current as a source out of its node.
# Each level and side carries different currents, so a swapped anchor, side
# or sign shows.
def mixed_leak(level, side):
    scale = CURRENT * (level + 1) / 8
    return (0.3 * scale, -0.7 * scale, 0.2 * scale) if side == "low" else (-0.4 * scale, 0.9 * scale, -0.5 * scale)


def network(code, ron, vdd=1.62, ohm=R_SS):
    lines = [f"Linear tree at code {code}", f"vtop t256 0 {vdd}", "vbottom t0 0 0"]
    lines += [f"ru{unit} t{unit} t{unit + 1} {ohm!r}" for unit in range(256)]
    for level in range(8):
        for pair in range(128 >> level):
            inputs = ([f"t{2 * pair}", f"t{2 * pair + 1}"] if level == 0
                      else [f"n{level - 1}_{2 * pair}", f"n{level - 1}_{2 * pair + 1}"])
            node = f"n{level}_{pair}"
            side = "high" if (code >> level) & 1 else "low"
            lines.append(f"ron{level}_{pair} {inputs[side == 'high']} {node} {ron!r}")
            for name, value in zip((inputs[0], inputs[1], node), mixed_leak(level, side)):
                lines.append(f"i{level}_{pair}_{name} {name} 0 {value!r}")
    # gmin at every node would add about 1e-5 of the currents
    lines += [".option gmin=1e-22", ".control", "set num_threads=1", "set numdgt=12", "op", "print v(n7_0)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_leak_matches_a_linear_network(tmp_path):
    import re
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    ron = 2500.0
    tables.write(tmp_path, TG, "ss", ron=ron, leak=mixed_leak)
    _, leak = run(tmp_path)
    for code in (0, 63, 127, 128, 200, 255):
        folder = tmp_path / f"code{code}"
        folder.mkdir()
        (folder / "tree.sp").write_text(network(code, ron))
        result = subprocess.run(["ngspice", "-b", "tree.sp"], cwd=folder, capture_output=True, text=True)
        found = re.findall(r"^v\(n7_0\)\s*=\s*(\S+)", result.stdout, re.M)
        assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
        error = (float(found[0]) - code * LSB_SS) / LSB_SS
        assert error == pytest.approx(leak[code], rel=1e-6, abs=1e-9)


# SETTLING AGAINST A LINEAR NETWORK
# The same tree with every on-gate a resistor, every node its capacitance
# and no off-gate, started from the old code's voltages.  The capacitance is
# large enough that the string's recovery sets the settling time.
BIG_CAPS = {"a_on": 40e-15, "a_off": 20e-15, "y": 60e-15}


def transient_network(start, code, ron, caps=BIG_CAPS, vdd=1.62, ohm=R_SS, stop=4e-6):
    lsb = vdd / 256
    lines = [f"Linear tree stepping from {start} to {code}", f"vtop t256 0 {vdd}", "vbottom t0 0 0"]
    lines += [f"ru{unit} t{unit} t{unit + 1} {ohm!r}" for unit in range(256)]
    initial = [f"v(t{tap})={tap * lsb!r}" for tap in range(1, 256)]
    for tap in range(256):
        lines.append(f"ct{tap} t{tap} 0 {caps['a_on'] if tap % 2 == code % 2 else caps['a_off']!r}")
    for level in range(8):
        block = 1 << (level + 1)
        for pair in range(256 // block):
            inputs = ([f"t{2 * pair}", f"t{2 * pair + 1}"] if level == 0
                      else [f"n{level - 1}_{2 * pair}", f"n{level - 1}_{2 * pair + 1}"])
            node = f"n{level}_{pair}"
            lines.append(f"ron{level}_{pair} {inputs[(code >> level) & 1]} {node} {ron!r}")
            if level < 7:
                parent_input = "a_on" if pair % 2 == (code >> (level + 1)) & 1 else "a_off"
                farad = caps["y"] + caps[parent_input]
            else:
                farad = caps["y"] + 1e-12
            lines.append(f"c{level}_{pair} {node} 0 {farad!r}")
            initial.append(f"v({node})={(block * pair + start % block) * lsb!r}")
    lines += [".ic " + " ".join(initial),
              ".option gmin=1e-22 reltol=1e-5 abstol=1e-15 vntol=1e-9", ".control", "set num_threads=1",
              f"tran 1n {stop!r} uic", "wrdata out.txt v(n7_0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_outside(path, final, band):
    data = np.loadtxt(path)
    outside = np.flatnonzero(np.abs(data[:, 1] - final) > band)
    assert outside.size and outside[-1] < len(data) - 1, "the run ends outside the band"
    return data[outside[-1], 0]


@pytest.mark.parametrize("start, code", [(0, 144), (255, 128), (0, 255), (255, 64)])
def test_settling_matches_a_linear_network(tmp_path, start, code):
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    ron = 3000.0
    tables.write(tmp_path, TG, "ss", ron=ron, caps=BIG_CAPS)
    levels = estimate.load_levels(tmp_path, tables.uniform(TG), "ss")
    parts = [estimate.level_parts(entry["table"], level, R_SS) for level, entry in enumerate(levels)]
    settle = estimate.settle_network(parts, [1] * 8, R_SS, 1.62, starts=(start,))

    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "tree.sp").write_text(transient_network(start, code, ron))
    result = subprocess.run(["ngspice", "-b", "tree.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = last_outside(folder / "out.txt", code * LSB_SS, 0.5 * LSB_SS)
    assert settle[code] == pytest.approx(measured, rel=0.05)


# BODY-FREE LEAVES
ROW = {"kind": "row", "wn": 4.0, "wp": 8.0, "ln": 0.15, "lp": 0.15}
SORTED = {"kind": "sorted", "wn": 8.0, "wp": 16.0, "ln": 0.15, "lp": 0.25}


@pytest.mark.parametrize("low, high", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_sorted_gate_takes_its_side(tmp_path, low, high):
    tables.write(tmp_path, SORTED, "ss", ron=500.0, levels=range(4, 8), ron_sides=(low, high))
    table = estimate.read_table(tmp_path / tables.name(SORTED, "ss"))
    ron = estimate.level_parts(table, 7, R_SS)["ron"]
    assert ron[127] == low and ron[128] == high
    ron = estimate.level_parts(table, 4, R_SS)["ron"]
    assert (ron[15], ron[16], ron[32]) == (low, high, low)


def test_sorted_table_needs_its_sides(tmp_path):
    tables.write(tmp_path, SORTED, "ss", levels=range(4, 8))
    with pytest.raises(estimate.TableError, match="needs ron_levels"):
        estimate.read_table(tmp_path / tables.name(SORTED, "ss"))


def test_row_table_needs_its_well_current(tmp_path):
    data = tables.table(ROW, "ss", levels=range(4), well=1e-9)
    del data["leak"]["2"]["high"]["i_w"]
    (tmp_path / tables.name(ROW, "ss")).write_text(json.dumps(data))
    with pytest.raises(estimate.TableError, match="needs i_w on both sides"):
        estimate.read_table(tmp_path / tables.name(ROW, "ss"))


# Eight level-0 pairs of each row draw I from its centre tap: tap c drops by
# 8 I sum_r G(c, 16 r + 8).  At c = 0 nothing moves; at c = 128, by hand.
def test_row_well_current_is_drawn_from_the_centre_tap(tmp_path):
    tables.write(tmp_path, ROW, "ss", levels=range(4), well=CURRENT)
    table = estimate.read_table(tmp_path / tables.name(ROW, "ss"))
    shift = estimate.level_parts(table, 0, R_SS)["shift"]
    centres = [16 * row + 8 for row in range(16)]
    by_hand = -8 * CURRENT * sum(R_SS * min(128, tap) * (256 - max(128, tap)) / 256 for tap in centres)
    assert shift[128] == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert shift[0] == 0.0


# A current I into every centre tap raises tap c by I sum_r G(c, 16 r + 8).
def test_well_load_by_hand(tmp_path):
    tables.write_wells(tmp_path, "ss", amps_um2=1e-12, farad_um2=1e-15)
    choice = tables.uniform(ROW)
    load = estimate.tree_load(choice, "ss", R_SS, tmp_path)
    wells_area = sum(x * y for x, y in (load_sizes(choice)))
    assert load["centre_amps"] == pytest.approx([1e-12 * wells_area] * 16, rel=1e-12, abs=0)
    assert load["well_farad"] == pytest.approx([1e-15 * wells_area] * 16, rel=1e-12, abs=0)
    assert load["tap_farad"] == pytest.approx(load["wire_farad"] + 16e-15 * wells_area / 255, rel=1e-12, abs=0)
    shift = load["shift"]
    by_hand = 1e-12 * wells_area * sum(R_SS * min(100, tap) * (256 - max(100, tap)) / 256
                                       for tap in range(8, 256, 16))
    assert shift[100] == pytest.approx(by_hand, rel=1e-9, abs=0)


def load_sizes(choice):
    from ladder_study import area
    wells = area.local_wells(choice)
    return wells["pwell"], wells["nwell"]


def test_load_raises_the_leak(tmp_path):
    tables.write(tmp_path, TG, "ss")
    levels = estimate.load_levels(tmp_path, tables.uniform(TG), "ss")
    load = estimate.no_load()
    load["shift"] = np.full(256, 0.5 * LSB_SS)
    _, leak = estimate.estimate(levels, load=load)
    _, flat = estimate.estimate(levels, load=estimate.no_load())
    assert leak - flat == pytest.approx(np.full(256, 0.5), rel=1e-9, abs=0)


# More capacitance on every tap slows the string's own pole.
def test_tap_load_slows_settling(tmp_path):
    tables.write(tmp_path, TG, "ss", ron=3000.0, caps=TINY_CAPS)
    levels = estimate.load_levels(tmp_path, tables.uniform(TG), "ss")
    loaded = dict(estimate.no_load(), tap_farad=20e-15)
    slow, _ = estimate.estimate(levels, load=loaded)
    fast, _ = estimate.estimate(levels, load=estimate.no_load())
    assert slow[128] > fast[128] * 1.05


def test_missing_well_table_fails(tmp_path):
    tables.write(tmp_path, TG, "ss")
    (tmp_path / "wells_ss.json").unlink()
    with pytest.raises(estimate.TableError, match="cannot read the well table"):
        estimate.estimate(estimate.load_levels(tmp_path, tables.uniform(TG), "ss"), folder=tmp_path)


# A pair whose code bit is set selects its upper input and takes the high
# side's well current: at code 0 every level-0 pair is on its low side, at
# code 255 on its high side, so the shift at tap 128 follows the side given.
@pytest.mark.parametrize("low, high", [(CURRENT, 0.0), (0.0, CURRENT)])
def test_row_well_current_takes_the_pair_side(tmp_path, low, high):
    tables.write(tmp_path, ROW, "ss", levels=range(4), well=lambda side: low if side == "low" else high)
    table = estimate.read_table(tmp_path / tables.name(ROW, "ss"))
    shift = estimate.level_parts(table, 0, R_SS)["shift"]
    centres = [16 * row + 8 for row in range(16)]
    full = -8 * CURRENT * sum(R_SS * min(128, tap) * (256 - max(128, tap)) / 256 for tap in centres)
    # code 128 has bit 0 clear, code 129 set; every level-0 pair follows the code's own bit
    assert shift[128] == pytest.approx(full if low else 0.0, rel=1e-9, abs=1e-15)
    assert shift[129] != pytest.approx(shift[128], rel=1e-3)
