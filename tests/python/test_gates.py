import json
import math
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

from ladder_study import corners, gates, leaves

TG = {"kind": "tg", "wn": 4, "wp": 8, "ln": 0.15, "lp": 0.15}
SS_COLD = corners.corner("ss_cold")
LSB = 1.62 / 256

# file, line named, words of the reason
BAD_RON = [
    ("gates_ron_empty.txt", 1, "empty"),
    ("gates_ron_header.txt", 1, "header"),
    ("gates_ron_nan.txt", 142, "not finite"),
    ("gates_ron_text.txt", 62, "not a number"),
    ("gates_ron_short.txt", 182, "found 2"),
    ("gates_ron_index.txt", 52, "sweep index 51"),
    ("gates_ron_edge.txt", 258, "end of the sweep"),
    ("gates_ron_absent.txt", 1, "cannot read"),
]


def write_wrdata(path, names, rows):
    header = " " + "".join(f"{'v-sweep' if name == 'index' else name:<17}" for name in names)
    body = [" " + "  ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join([header] + body) + "\n")


def synthetic_leak(spec):
    names = gates.leak_names(spec)
    rows = np.zeros((gates.CODES + 1, len(names)))
    rows[:, 0] = np.arange(gates.CODES + 1)
    for column in range(1, len(names)):
        rows[:, column] = 1e-12 * column * (1 + rows[:, 0])
    return names, rows


@pytest.fixture
def run_folder(tmp_path, cases):
    def make(ron="gates_ron.txt", caps="gates_caps.txt", spec=TG):
        shutil.copy(cases / ron, tmp_path / "ron.txt")
        shutil.copy(cases / caps, tmp_path / "caps.txt")
        write_wrdata(tmp_path / "leak.txt", *synthetic_leak(spec))
        return tmp_path
    return make


# READING RUN OUTPUT
def test_ron_case(cases):
    ron = gates.read_wrdata(cases / "gates_ron.txt", gates.ron_names(), 257)
    assert ron["index"][-1] == 256
    assert ron["i_a0"][0] == pytest.approx(-5.255982968e-06)


@pytest.mark.parametrize("name, line, words", BAD_RON)
def test_bad_ron_raises(run_folder, cases, name, line, words):
    folder = run_folder()
    if (cases / name).exists():
        shutil.copy(cases / name, folder / "ron.txt")
    else:
        (folder / "ron.txt").unlink()
    with pytest.raises(gates.GateError) as caught:
        gates.build_table(TG, SS_COLD, 600.0, folder)
    assert caught.value.line == line
    assert str(folder / "ron.txt") in str(caught.value)
    assert words in caught.value.reason


def test_long_file_raises(tmp_path):
    write_wrdata(tmp_path / "long.txt", ["index", "i_a0"], [[0, 1.0], [1, 2.0], [2, 3.0]])
    with pytest.raises(gates.GateError, match="long.txt:4: more than 2 data rows"):
        gates.read_wrdata(tmp_path / "long.txt", ["index", "i_a0"], 2)


def test_binary_file_raises(tmp_path):
    (tmp_path / "ron.txt").write_bytes(b" v-sweep i_a0\n\xff\xfe\n")
    with pytest.raises(gates.GateError, match="not ASCII"):
        gates.read_wrdata(tmp_path / "ron.txt", ["index", "i_a0"], 1)


def test_negative_cap_raises(run_folder):
    folder = run_folder(caps="gates_caps_negative.txt")
    with pytest.raises(gates.GateError, match="capacitance y is not positive"):
        gates.build_table(TG, SS_COLD, 600.0, folder)


def test_missing_leak_raises(run_folder):
    folder = run_folder()
    (folder / "leak.txt").unlink()
    with pytest.raises(gates.GateError, match="leak.txt:1: cannot read"):
        gates.build_table(TG, SS_COLD, 600.0, folder)


def test_leak_of_other_kind_raises(run_folder):
    # an iso run holds levels 0 to 4 only, so a tg table cannot be read from it
    folder = run_folder(spec=dict(TG, kind="iso"))
    with pytest.raises(gates.GateError, match="leak.txt:1: header"):
        gates.build_table(TG, SS_COLD, 600.0, folder)


@pytest.mark.parametrize("name", ["gates_subckt_error.out", "gates_vector_error.out"])
def test_error_log_raises(cases, name):
    with pytest.raises(gates.GateError, match="ngspice reported 'Error"):
        gates.check_log((cases / name).read_text(), cases / name)


def test_clean_log(cases):
    gates.check_log((cases / "gates_clean.out").read_text(), "gates_clean.out")


STEPPING = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping", "Warning: source stepping failed"]


@pytest.mark.parametrize("tail", [[], ["Note: Transient op started", "Note: Transient op finished successfully"]])
def test_failed_stepping_raises(tail):
    with pytest.raises(gates.GateError, match="log:2: ngspice reported 'Warning: Dynamic gmin"):
        gates.check_log("\n".join(STEPPING + tail), "log")


# TABLE FROM A RUN FOLDER
def test_table(run_folder):
    table = gates.build_table(TG, SS_COLD, 600.26, run_folder())
    assert table["peak_ron"] == {"ohms": 258485.0, "volts": pytest.approx(140 * LSB, abs=1e-6)}
    assert len(table["ron"]["volts"]) == 257
    assert table["ron"]["ohms"][0] == pytest.approx(1e-3 / 5.255982968e-06, rel=1e-5)
    assert sorted(table["leak"]) == [str(level) for level in range(8)]
    for level in range(8):
        for side in gates.SIDES:
            entry = table["leak"][str(level)][side]
            assert len(entry["volts"]) == 257 - 2 ** level
            assert len(entry["i_a0"]) == len(entry["i_a1"]) == len(entry["i_y"]) == len(entry["volts"])
            assert entry["volts"][-1] == pytest.approx(1.62 - 2 ** level * LSB, abs=1e-6)
    assert set(table["cap"]) == {"a_on", "a_off", "y"}
    assert table["cap"]["y"] == pytest.approx(1.66289023e-14, rel=1e-5, abs=0)
    json.dumps(table)


def test_peak_just_inside_the_end(run_folder, cases):
    table = gates.build_table(TG, SS_COLD, 600.26, run_folder(ron="gates_ron_inside.txt"))
    assert table["peak_ron"] == {"ohms": pytest.approx(1e8), "volts": pytest.approx(255 * LSB, abs=1e-6)}


def test_iso_table_stops_at_level_4(run_folder):
    spec = dict(TG, kind="iso")
    table = gates.build_table(spec, SS_COLD, 600.26, run_folder(spec=spec))
    assert sorted(table["leak"]) == ["0", "1", "2", "3", "4"]
    assert gates.worst_off(table, 5) is None


# PICKING
def ramp():
    volts = np.linspace(0, 1.62, 9)
    return volts, np.array([1.0, 2, 3, 4, 5, 4, 3, 2, 1])


def test_peak_in_the_middle():
    assert gates.peak(*ramp()) == (5.0, 1.62 * 4 / 8)


@pytest.mark.parametrize("where", [1, 7])
def test_peak_just_inside(where):
    volts, ohms = ramp()
    ohms[where] = 9.0
    assert gates.peak(volts, ohms) == (9.0, volts[where])


@pytest.mark.parametrize("where", [0, 8])
def test_peak_at_an_end_raises(where):
    volts, ohms = ramp()
    ohms[where] = 9.0
    with pytest.raises(gates.GateError, match="end of the sweep"):
        gates.peak(volts, ohms)


@pytest.mark.parametrize("first, second, expected", [(7.0, 6.0, 2), (6.0, 7.0, 6)])
def test_unequal_peaks(first, second, expected):
    volts, ohms = ramp()
    ohms[2], ohms[6] = first, second
    assert gates.peak(volts, ohms) == (7.0, volts[expected])


@pytest.mark.parametrize("change", [
    lambda ohms: ohms.__setitem__(3, np.nan),
    lambda ohms: ohms.__setitem__(3, np.inf),
    lambda ohms: ohms.__setitem__(3, 0.0),
    lambda ohms: ohms.__setitem__(3, -1.0),
])
def test_bad_ohms_raise(change):
    volts, ohms = ramp()
    change(ohms)
    with pytest.raises(gates.GateError):
        gates.peak(volts, ohms)


def test_short_sweep_raises():
    with pytest.raises(gates.GateError, match="at least 3 points"):
        gates.peak([0.0, 1.0], [1.0, 2.0])


@pytest.mark.parametrize("values, expected", [([1e-9, -3e-9, 2e-9], 1), ([-1e-9, 3e-9, -2e-9], 1),
                                              ([4e-9, 3e-9], 0), ([3e-9, 4e-9], 1)])
def test_worst(values, expected):
    assert gates.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1e-9, np.nan], [np.inf]])
def test_worst_of_bad_values_raises(values):
    with pytest.raises(gates.GateError):
        gates.worst(values)


@pytest.mark.parametrize("low, high, side, amps", [(2e-9, 1e-9, "low", 2e-9), (1e-9, -2e-9, "high", -2e-9)])
def test_worst_off_side(low, high, side, amps):
    volts = [0.0, 0.1, 0.2]
    table = {"leak": {"7": {"low": {"volts": volts, "i_a0": [5e-6] * 3, "i_a1": [0.0, low, 0.0], "i_y": [5e-6] * 3},
                            "high": {"volts": volts, "i_a0": [0.0, 0.0, high], "i_a1": [5e-6] * 3,
                                     "i_y": [5e-6] * 3}}}}
    found = gates.worst_off(table, 7)
    assert found == {"amps": amps, "side": side, "volts": 0.1 if side == "low" else 0.2}


# DECK TEXT
def test_deck_levels_and_threads():
    text = gates.deck(dict(TG, kind="iso"), SS_COLD)
    assert "set num_threads=1" in text
    assert "dc vsw 0 256 1" in text
    assert "x_4_high " in text and "x_5_low " not in text
    leaves_placed = [line for line in text.splitlines() if line.startswith("x_") and line.endswith(" leaf")]
    assert len(leaves_placed) == 1 + 5 * 2 + 4 * len(gates.cap_biases(1.62))
    assert "b_lo_4_low lo_4_low 0 v = min(v(sw), 240)*0.006328125" in text


def test_cap_biases():
    assert gates.cap_biases(1.62) == pytest.approx(np.linspace(0.1, 1.52, 15))
    assert gates.cap_biases(1.98)[-1] == pytest.approx(1.88)


# COMMAND LINE
@pytest.mark.parametrize("arguments, words", [
    (["--jobs", "4"], "--jobs must be 1 to 3"),
    (["--spec", "tg,4,8,0.15"], "is not KIND,WN,WP,LN,LP"),
    (["--spec", "lvt,4,8,0.15,0.15"], "kind"),
    (["--corner", "hot"], "no study corner"),
])
def test_bad_arguments(run_module, arguments, words, tmp_path):
    result = run_module("gates", *arguments, "--tables", tmp_path, "--summary", tmp_path / "gates.csv")
    assert result.returncode == 2
    assert words in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "gates.csv").exists()


def test_run_that_printed_an_error(monkeypatch):
    monkeypatch.setattr(corners, "unit_ohm", lambda corner: 600.0)
    monkeypatch.setattr(gates, "deck", lambda spec, corner, leaf=None: "Broken deck\nvsw sw 0 0\nrsw sw 0 1k\n"
                        ".control\ndc vsw 0 4 1\nlet i_a0 = i(vm_missing)\nwrdata ron.txt v(sw)\n.endc\n.end\n")
    with pytest.raises(gates.GateError, match="ngspice reported 'Error"):
        gates.simulate(TG, SS_COLD)


def test_run_that_stopped(monkeypatch):
    monkeypatch.setattr(corners, "unit_ohm", lambda corner: 600.0)
    monkeypatch.setattr(gates, "deck", lambda spec, corner, leaf=None: "Broken deck\nx1 a 0 missing\n.end\n")
    with pytest.raises(gates.GateError, match="ngspice exited with 1"):
        gates.simulate(TG, SS_COLD)


# SECOND SIMULATION
# The sweep of one real deck against operating points of single devices, and
# those devices against the plan's figures from separate ngspice runs.
def operating_point(corner, lines, prints):
    deck = ["Single devices", *corners.header(corner), f".option gmin={gates.GMIN:g}", *lines,
            ".control", "set num_threads=1", "set numdgt=9", "op", *[f"print {name}" for name in prints],
            ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="devices.") as folder:
        result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True,
                                text=True, check=True, cwd=folder)
    gates.check_log(result.stdout + result.stderr, "single devices")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in prints:
            values[name.strip()] = float(value)
    assert sorted(values) == sorted(prints)
    return values


def fets(spec):
    parts = leaves.junctions(spec)

    # one instance per finger, the junctions shared out evenly
    def line(name, drain, gate, source, body, model, width, length, device):
        count = device["nf"]
        return "\n".join(
            f"{name}{index} {drain} {gate} {source} {body} {model} w={width / count} l={length} nf=1 "
            f"ad={device['a']['area'] / count} as={device['y']['area'] / count} "
            f"pd={device['a']['perim'] / count} ps={device['y']['perim'] / count}"
            for index in range(count))
    return parts, line


@pytest.fixture(scope="module")
def ff_hot_table():
    return gates.simulate(TG, corners.corner("ff_hot"))


def test_ron_against_device_pair(ff_hot_table):
    index = 142
    volts = index * LSB
    parts, line = fets(TG)
    values = operating_point(corners.corner("ff_hot"), [
        "vdd vdd 0 1.62", f"va a 0 {volts!r}", f"vy y 0 {volts + 1e-3!r}",
        line("xn", "a", "vdd", "y", "0", leaves.NFET, 4, 0.15, parts["n"]),
        line("xp", "a", "0", "y", "vdd", leaves.PFET, 8, 0.15, parts["p"]),
    ], ["i(va)"])
    assert ff_hot_table["ron"]["volts"][index] == pytest.approx(volts, abs=1e-6)
    assert ff_hot_table["ron"]["ohms"][index] == pytest.approx(1e-3 / values["i(va)"], rel=0.05)


def test_leak_against_single_devices(ff_hot_table):
    # level 7, low side, at the top: a1 at VDD, a0 and y 128 LSB below
    low = 128 * LSB
    parts, line = fets(TG)
    values = operating_point(corners.corner("ff_hot"), [
        "vdd vdd 0 1.62", "vtop top 0 1.62", f"vlow low 0 {low!r}",
        line("xn", "top", "0", "low", "0", leaves.NFET, 4, 0.15, parts["n"]),
        line("xp", "top", "vdd", "low", "vdd", leaves.PFET, 8, 0.15, parts["p"]),
    ], ["i(vtop)"])
    entry = ff_hot_table["leak"]["7"]["low"]
    assert entry["volts"][-1] == pytest.approx(low, abs=1e-6)
    assert entry["i_a1"][-1] == pytest.approx(-values["i(vtop)"], rel=0.05)
    assert entry["i_a1"][-1] > 0


def test_pfet_leak_against_plan():
    # ff, 125 C, 1.62 V, 0.9 V across at Vgs = 0: about 16 nA per um at L 0.15
    values = operating_point(corners.corner("ff_hot"), [
        "vs s 0 1.62", "vd d 0 0.72",
        "xp d s s s sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0",
    ], ["i(vs)"])
    per_um = -values["i(vs)"] / 8
    assert 8e-9 < per_um < 32e-9


def test_ron_against_plan():
    # 4/8 um at L 0.15, bodies at the rails, ss, 125 C, 1.62 V: about 3.65 kohm peak near 0.84 V
    volts = 0.8416
    values = operating_point(corners.corner("ss"), [
        "vdd vdd 0 1.62", f"va a 0 {volts!r}", f"vy y 0 {volts + 1e-3!r}",
        "xn a vdd y 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1",
        "xp a 0 y vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1",
    ], ["i(va)"])
    ohms = 1e-3 / values["i(va)"]
    assert 3.65e3 / 2 < ohms < 3.65e3 * 2


# BODY-FREE LEAVES
ROW = {"kind": "row", "wn": 2, "wp": 4, "ln": 0.15, "lp": 0.15}
SORTED = {"kind": "sorted", "wn": 8, "wp": 16, "ln": 0.15, "lp": 0.25}


@pytest.mark.parametrize("index, centre", [(0, 8), (15, 8), (16, 24), (247, 248), (256, 248)])
def test_centre_volts(index, centre):
    text = gates.centre_volts(str(index), LSB).replace("floor", "math.floor")
    assert eval(text, {"math": math, "min": min}) == pytest.approx(centre * LSB, rel=1e-12)


def test_row_deck_ties_the_wells():
    text = gates.deck(ROW, SS_COLD)
    assert "x_ron ron_a0 ron_a1 ron_y0 0 vdd vdd 0 ron_w ron_w leaf" in text
    assert "x_3_high a0_3_high a1_3_high y_3_high vdd 0 vdd 0 w_3_high w_3_high leaf" in text
    assert "x_4_low " not in text
    assert "let i_w_2_low = i(vm_w_2_low)" in text
    assert gates.leak_names(ROW)[1:5] == ["i_a0_0_low", "i_a1_0_low", "i_y_0_low", "i_w_0_low"]


def test_sorted_deck_measures_both_sides():
    text = gates.deck(SORTED, SS_COLD)
    assert "x_0_low " not in text and "x_4_low " in text
    assert "b_ro_7_low ro_7_low 0 v = min(v(sw) + 128, 256)*0.006328125" in text
    assert "b_ro_4_high ro_4_high 0 v = max(v(sw) - 16, 0)*0.006328125" in text
    # the selected input of side high is a1, and copy 1 holds y with it
    assert "vm_sel_5_high_1 rs_5_high r1a1_5_high 0" in text
    assert "vm_ry_5_high_1 rs_5_high r1y_5_high 0" in text
    assert "vm_ry_5_high_0 ry_5_high r0y_5_high 0" in text
    assert gates.ron_names(SORTED)[-1] == "i_sel_7_high_1"


def sorted_ron(low, high):
    """ron.txt rows with the plain gate at 1 kohm and each side's current difference as given."""
    names = gates.ron_names(SORTED)
    rows = np.zeros((gates.CODES + 1, len(names)))
    rows[:, 0] = np.arange(gates.CODES + 1)
    rows[:, 1] = -gates.RON_VOLTS / (1000.0 + 10 * np.sin(np.pi * rows[:, 0] / 256))
    for level in range(4, 8):
        for side, ohms in (("low", low), ("high", high)):
            first = names.index(f"i_sel_{level}_{side}_0")
            rows[:, first] = -1e-9 - gates.RON_VOLTS / ohms
            rows[:, first + 1] = -1e-9
    return names, rows


@pytest.mark.parametrize("low, high", [(2000.0, 3000.0), (3000.0, 2000.0)])
def test_sorted_table_keeps_each_side(run_folder, low, high):
    folder = run_folder(spec=SORTED)
    bump = np.sin(np.pi * np.arange(257) / 256)
    write_wrdata(folder / "ron.txt", *sorted_ron(low + 100 * bump, high + 200 * bump))
    table = gates.build_table(SORTED, SS_COLD, 600.26, folder)
    assert sorted(table["ron_levels"]) == ["4", "5", "6", "7"]
    assert table["ron_levels"]["6"]["low"][10] == pytest.approx(low + 100 * bump[10], rel=1e-5)
    assert table["ron_levels"]["6"]["high"][10] == pytest.approx(high + 200 * bump[10], rel=1e-5)
    # the table's own curve is the worst of the plain gate and every side
    assert table["ron"]["ohms"][10] == pytest.approx(max(low + 100 * bump[10], high + 200 * bump[10]), rel=1e-5)


def test_sorted_side_without_current_fails(run_folder):
    folder = run_folder(spec=SORTED)
    bump = 2000.0 + 100 * np.sin(np.pi * np.arange(257) / 256)
    names, rows = sorted_ron(bump, bump)
    rows[40, names.index("i_sel_5_low_0")] = rows[40, names.index("i_sel_5_low_1")]
    write_wrdata(folder / "ron.txt", names, rows)
    with pytest.raises(gates.GateError, match="not a positive current"):
        gates.build_table(SORTED, SS_COLD, 600.26, folder)


def test_row_table_keeps_the_well_current(run_folder):
    table = gates.build_table(ROW, SS_COLD, 600.26, run_folder(spec=ROW))
    assert sorted(table["leak"]) == ["0", "1", "2", "3"]
    assert "i_w" in table["leak"]["3"]["high"] and "i_w" not in gates.build_table(
        TG, SS_COLD, 600.26, run_folder())["leak"]["3"]["high"]
