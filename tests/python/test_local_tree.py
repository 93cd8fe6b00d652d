import csv
import math
import re
import shutil

import pytest

from ladder_study import corners, local_tree, path, treedeck
from ladder_study.treedeck import DeckError

VDD = 1.8
SS_COLD_VDD = 1.62  # of tests/cases/local_tree_garbled.out
UNIT = 1000.0
IDEAL_SETUP = {"name": "ideal", "vdd": VDD, "unit_ohm": UNIT, "header": ["* no models"]}
IDEAL_OHM = 20e3   # every gate of tests/cases/local_tree_ideal.spice
IDEAL_NODES = {schematic: f"{schematic}_m" for schematic in local_tree.SCHEMATIC_NODES}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


@pytest.fixture
def ideal(cases):
    return cases / "local_tree_ideal.spice"


# CODES AND NODES
@pytest.mark.parametrize("code, names", [
    (13, ["T13", "n0_6", "n1_3", "n2_1", "Y"]),
    (0, ["T0", "n0_0", "n1_0", "n2_0", "Y"]),
    (8, ["T8", "n0_4", "n1_2", "n2_1", "Y"]),
    (15, ["T15", "n0_7", "n1_3", "n2_1", "Y"]),
])
def test_path_by_hand(code, names):
    assert local_tree.path_names(code) == names


def test_deck_nodes():
    assert local_tree.deck_node("T13") == "t141"
    assert local_tree.deck_node("T8") == "t136"
    assert local_tree.deck_node("Y") == "y"
    assert local_tree.deck_node("n0_6") == "xtree.n0_6"
    assert local_tree.deck_node("n0_6", IDEAL_NODES) == "xtree.n0_6_m"


@pytest.mark.parametrize("code", [16, -1, 255, 1.5, True, "3"])
def test_code_out_of_range_fails(code):
    with pytest.raises(DeckError, match="local code"):
        local_tree.check_local_code(code)
    with pytest.raises(DeckError, match="local code"):
        local_tree.measure_deck("/x/tree16.spice", VDD, UNIT, ["* no models"], code)


def test_cli_code_out_of_range_fails(run_module, tmp_path):
    result = run_module("local_tree", "--corner", "ss", "--code", "16", "--no-steps", "--csv", tmp_path / "a.csv")
    assert result.returncode == 2
    assert "local code '16' must be 0 to 15" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "a.csv").exists()


def test_selects_follow_the_bits():
    deck = local_tree.measure_deck("/x/tree16.spice", VDD, UNIT, ["* no models"], 13)
    # 13 = 1101: levels 0, 2 and 3 pass A1
    for level, high in enumerate((True, False, True, True)):
        assert f"vs{level} s{level} 0 {VDD if high else 0.0!r}" in deck
        assert f"vsb{level} sb{level} 0 {0.0 if high else VDD!r}" in deck
    assert re.search(r"^xtree t128 t129 .* t143 y s0 sb0 s1 sb1 s2 sb2 s3 sb3 vdd 0 tree16$", deck, re.M)
    assert "itest y 0 dc 0" in deck
    assert "set num_threads=1" in deck
    assert " m=" not in deck


def test_code_on_the_centre_tap_probes_it_once():
    assert local_tree.probe_nodes(8) == ["t136", "xtree.n0_4", "xtree.n1_2", "xtree.n2_1", "y"]


# NETLIST
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        local_tree.check_netlist(tmp_path / "tree16.spice")


def test_cli_missing_netlist_fails(run_module, tmp_path):
    result = run_module("local_tree", "--netlist", tmp_path / "none.spice", "--corner", "ss", "--no-steps")
    assert result.returncode == 1
    assert "none.spice: cannot read" in result.stderr
    assert "kohm" not in result.stdout


def test_netlist_without_tree16_fails(cases):
    with pytest.raises(DeckError, match="expected one subcircuit 'tree16', found 0"):
        local_tree.check_netlist(cases / "local_tree_no_tree16.spice")


def test_netlist_with_other_ports_fails(cases):
    with pytest.raises(DeckError, match="has ports .*S0_B S0 S1"):
        local_tree.check_netlist(cases / "local_tree_ports.spice")


def test_schematic_holds_every_node(root):
    ports, nodes = local_tree.subckt_nodes((root / "netlist" / "tree16.spice").read_text())
    assert ports == local_tree.PORTS
    assert set(local_tree.SCHEMATIC_NODES) <= nodes


# THE STUDY'S TREE
def test_study_tree_matches_the_drawn_netlist(root):
    """Same ports, inner nodes and instances per level as netlist/tree16.spice."""
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    text = local_tree.study_netlist(choice)
    ports, nodes = local_tree.subckt_nodes(text)
    assert ports == local_tree.PORTS
    assert set(local_tree.SCHEMATIC_NODES) <= nodes
    drawn = (root / "netlist" / "tree16.spice").read_text()
    for level, count in enumerate([8, 4, 2, 3]):
        assert len(re.findall(rf"^xl{level}_\S+ .* tree16_l{level}$", text, re.M)) == count
        assert len(re.findall(rf"^Xl{level}_", drawn, re.M)) == count
    # level 3 passes n2_0 and n2_1 to Y, its wells on T8
    assert re.search(r"^xl3_0_2 n2_0 n2_1 Y S3 S3_B VDD VSS T8 T8 tree16_l3$", text, re.M)


def test_study_tree_refuses_a_leaf_that_is_not_a_row_leaf(root):
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    choice[2] = (dict(choice[4][0]), 1)
    with pytest.raises(DeckError, match="level 2 of the choice is a sorted leaf"):
        local_tree.study_netlist(choice)


def test_node_the_netlist_lacks_fails(ideal):
    with pytest.raises(DeckError, match=r"has no node n0_0 \(for n0_0\)"):
        local_tree.check_netlist(ideal)
    nodes = local_tree.node_map([("n1_3", "n1_3_gone")] + [(key, value) for key, value in IDEAL_NODES.items()
                                                          if key != "n1_3"])
    with pytest.raises(DeckError, match=r"has no node n1_3_gone \(for n1_3\)"):
        local_tree.check_netlist(ideal, nodes)
    assert local_tree.check_netlist(ideal, IDEAL_NODES) == ideal.resolve()


# Past the netlist check, ngspice holds a node that only the probe reaches at
# 0 V, so 1 / V fails in its ac run, and the run stops there.
def test_node_the_netlist_lacks_stops_ngspice(ideal, tmp_path):
    need_ngspice()
    nodes = dict(IDEAL_NODES, n1_3="n1_3_gone")
    deck = local_tree.measure_deck(ideal.resolve(), VDD, UNIT, ["* no models"], 13, nodes)
    with pytest.raises(DeckError, match="ngspice reports 'Error: argument out of range for divide'"):
        local_tree.read_measure(treedeck.run_ngspice(deck, tmp_path, "measure"), 13, VDD, nodes=nodes)


# Without the ac runs, ngspice solves the deck with the floating node without
# a word, and puts Y at 0 V, which is refused rather than read.
def test_node_the_netlist_lacks_gives_no_figure(ideal, tmp_path):
    need_ngspice()
    nodes = dict(IDEAL_NODES, n1_3="n1_3_gone")
    deck = local_tree.measure_deck(ideal.resolve(), VDD, UNIT, ["* no models"], 13, nodes)
    deck = re.sub(r"^alter @ip.*\n(?:.*\n)*?(?=\.endc)", "", deck, flags=re.M)
    assert "ac dec" not in deck
    output = treedeck.run_ngspice(deck, tmp_path, "measure")
    with pytest.raises(DeckError, match=r"without test current Y sits at 0 V, more than 10 mV from its tap T13"):
        local_tree.read_measure(output, 13, VDD, nodes=nodes)


def test_cli_node_the_netlist_lacks_fails(run_module, root):
    result = run_module("local_tree", "--corner", "ss", "--node", "n0_6=n0_6_a", "--no-steps")
    assert result.returncode == 1
    assert "has no node n0_6_a (for n0_6)" in result.stderr


@pytest.mark.parametrize("text, words", [("n0_6", "SCHEMATIC=NETLIST"), ("=n0_6", "SCHEMATIC=NETLIST"),
                                         ("n0_6=", "SCHEMATIC=NETLIST")])
def test_bad_node_option_fails(text, words):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError, match=words):
        local_tree.node_option(text)


@pytest.mark.parametrize("pair, words", [(("n3_0", "a"), "not an inner node"), (("n0_6", "a b"), "one SPICE word")])
def test_bad_node_map_fails(pair, words):
    with pytest.raises(DeckError, match=words):
        local_tree.node_map([pair])


# NGSPICE OUTPUT
def test_garbled_output_fails(cases):
    text = (cases / "local_tree_garbled.out").read_text()
    with pytest.raises(DeckError, match="d1_2 '5.6011715x7895e-05' is not a number"):
        local_tree.read_measure(text, 13, SS_COLD_VDD)


def test_clean_copy_of_garbled_output_reads(cases):
    text = (cases / "local_tree_garbled.out").read_text().replace("5.6011715x7895e-05", "5.601171537895e-05")
    result = local_tree.read_measure(text, 13, SS_COLD_VDD)
    assert result["ron"][2] == pytest.approx((5.601171537895e-05 - 3.896167932727e-08) / 1e-9, rel=1e-12)
    assert result["cap"]["y"] == pytest.approx(2.691806765229e-14, rel=1e-12)


@pytest.mark.parametrize("old, new, words", [
    ("cap4 = 2.691806765229e-14\n", "", "found 0"),
    ("cap4 = 2.691806765229e-14\n", "cap4 = 2.691806765229e-14\ncap4 = 1e-14\n", "found 2"),
    ("cap4 = 2.691806765229e-14", "cap4 = nan", "not finite"),
    ("cap4 = 2.691806765229e-14", "cap4 = 0.000000000000e+00", "not a positive capacitance"),
    ("d1_3 = 2.447470553502e-05", "d1_3 = -2.447470553502e-05", "not a positive resistance"),
    ("u0_4 = 8.922654627886e-01", "u0_4 = 8.722654627886e-01", "Y sits at 0.872265 V, more than 10 mV"),
    ("u0_5 = 8.606250005693e-01", "u0_5 = 8.922656208536e-01", "T8 sits at 0.892266 V, more than 10 mV"),
])
def test_damaged_output_fails(cases, old, new, words):
    text = (cases / "local_tree_garbled.out").read_text().replace("5.6011715x7895e-05", "5.601171537895e-05")
    assert old in text
    with pytest.raises(DeckError, match=words):
        local_tree.read_measure(text.replace(old, new), 13, SS_COLD_VDD)


# CAPACITANCE METHOD
# 10 fF behind a resistor Rs, with the node held at dc by 100 kohm: Im(Y) / w is
# C / (1 + (w Rs C)^2), C at the module's frequency and C / 2 where w Rs C = 1.
def known_rc_deck(series_ohm, own_farad=0.0):
    lines = ["10 fF behind a known resistor", "v1 in 0 1", "rdc in a 100k", f"rs a b {series_ohm!r}", "c1 b 0 10f",
             "ip0 0 a dc 0 ac 0"]
    if own_farad:
        lines.append(f"c2 a 0 {own_farad!r}")
    return lines


def run_known_rc(tmp_path, series_ohm, frequency, own_farad=0.0):
    lines = known_rc_deck(series_ohm, own_farad)
    lines += [".control", "set num_threads=1", "set numdgt=12", *local_tree.cap_lines(["a"], frequency), ".endc",
              ".end"]
    output = treedeck.run_ngspice("\n".join(lines) + "\n", tmp_path, "rc")
    return local_tree.read_caps(output, ["a"], "rc")[0]


def hand_cap(series_ohm, frequency, own_farad=0.0):
    product = 2 * math.pi * frequency * series_ohm * 10e-15
    return 10e-15 / (1 + product ** 2) + own_farad


def test_cap_method_against_known_rc(tmp_path):
    need_ngspice()
    cap, low = run_known_rc(tmp_path, 20e3, local_tree.FREQUENCY)
    assert cap == pytest.approx(10e-15, rel=1e-6)
    assert low == pytest.approx(10e-15, rel=1e-6)


def test_cap_method_where_the_resistor_halves_it(tmp_path):
    need_ngspice()
    frequency = 1 / (2 * math.pi * 1e6 * 10e-15)
    cap, low = run_known_rc(tmp_path, 1e6, frequency, own_farad=3e-15)
    assert cap == pytest.approx(hand_cap(1e6, frequency, 3e-15), rel=1e-6)
    assert cap == pytest.approx(8e-15, rel=1e-6)
    assert low == pytest.approx(hand_cap(1e6, frequency / 10, 3e-15), rel=1e-6)


# IDEAL TREE BY HAND
# With every gate 20 kohm the levels read 20 kohm and level 3 a third of it.
# Only n1_3 carries a capacitor (10 fF), and at a quasi-static frequency a
# node sees it by the square of its dc division: the nodes between n1_3 and
# the string see all of it, n2_1 and Y less by the on-gates between, and T8
# by the string's division from t136 to t141 (115 / 120 units to vrefh).
def test_ideal_tree_by_hand(ideal, tmp_path):
    need_ngspice()
    result = local_tree.measure(ideal, IDEAL_SETUP, 13, tmp_path, IDEAL_NODES)
    assert result["names"] == ["T13", "n0_6", "n1_3", "n2_1", "Y", "T8"]
    assert result["ron"] == pytest.approx([IDEAL_OHM] * 3 + [IDEAL_OHM / 3], rel=1e-6)
    thevenin = UNIT * 141 * 115 / 256
    to_string = thevenin + 2 * IDEAL_OHM
    expected = {"tap": 1.0, "n0": 1.0, "n1": 1.0, "n2": to_string / (thevenin + 3 * IDEAL_OHM),
                "y": to_string / (thevenin + 3 * IDEAL_OHM + IDEAL_OHM / 3), "centre": 115 / 120}
    for quantity, division in expected.items():
        assert result["cap"][quantity] == pytest.approx(10e-15 * division ** 2, rel=1e-5), quantity
    assert not local_tree.failed_checks(result)


def test_ideal_tree_on_the_centre_tap(ideal, tmp_path):
    need_ngspice()
    result = local_tree.measure(ideal, IDEAL_SETUP, 8, tmp_path, IDEAL_NODES)
    # n1_3 follows T12 (t140) at code 8, 116 / 120 of the way from t136 to vrefh
    assert result["cap"]["tap"] == result["cap"]["centre"]
    assert result["cap"]["tap"] == pytest.approx(10e-15 * (116 / 120) ** 2, rel=1e-5)
    assert result["ron"] == pytest.approx([IDEAL_OHM] * 3 + [IDEAL_OHM / 3], rel=1e-6)


def test_failed_checks_are_named():
    result = {"ron": [1.0, 1.0, 1.0, 1.0], "ron_halved": [1.0, 1.02, 1.0, 1.0],
              "cap": dict.fromkeys(local_tree.CAPS, 1.0), "cap_tenth": dict(dict.fromkeys(local_tree.CAPS, 1.0), y=0.9)}
    assert [quantity for quantity, _ in local_tree.failed_checks(result)] == ["ron_l1", "cap_y"]


# KIT DEVICES AT THE SAME BIAS
# The schematic tree at ss_cold, code 13, against the kit devices of its
# gates alone with their terminals held at the tree's node voltages: level 0
# is one nfet (1 um) and one pfet (2 um) at L 0.15 from T13 to n0_6, level 3
# three of each, the pfets at L 0.18, from n2_1 to Y; bodies on T8.
@pytest.fixture(scope="module")
def schematic_ss_cold(tmp_path_factory):
    need_ngspice()
    setup = treedeck.corner_setup("ss_cold")
    folder = tmp_path_factory.mktemp("schematic")
    return setup, local_tree.measure(local_tree.NETLIST, setup, 13, folder)


def kit_gate_lines(label, volts, count, lp):
    lines = [f"va{label} a{label} 0 {volts['in']!r}", f"vy{label} y{label} 0 {volts['out']!r}",
             f"vb{label} b{label} 0 {volts['body']!r}"]
    for copy in range(count):
        lines += [f"xn{label}_{copy} a{label} high y{label} b{label} sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  f"xp{label}_{copy} a{label} 0 y{label} b{label} sky130_fd_pr__pfet_01v8 w=2 l={lp}"]
    return lines


def test_ron_against_kit_gates(schematic_ss_cold, tmp_path):
    setup, result = schematic_ss_cold
    volts = result["volts"]
    blocks = {"l0": ("T13", "n0_6", 1, 0.15, 0), "l3": ("n2_1", "Y", 3, 0.18, 3)}
    lines = ["Kit gates at the tree's bias", *setup["header"], f"vhigh high 0 {setup['vdd']!r}"]
    for label, (start, stop, count, lp, _) in blocks.items():
        for run in (0, 1):
            lines += kit_gate_lines(f"{label}r{run}", {"in": volts[run][start], "out": volts[run][stop],
                                                       "body": volts[run]["T8"]}, count, lp)
    lines += [".options klu", ".control", "set num_threads=1", "set numdgt=12", local_tree.OP_OPTIONS, "op"]
    lines += [f"let amps_{label}r{run} = -i(va{label}r{run})" for label in blocks for run in (0, 1)]
    lines += ["print " + " ".join(f"amps_{label}r{run}" for label in blocks for run in (0, 1)), ".endc", ".end"]
    output = treedeck.run_ngspice("\n".join(lines) + "\n", tmp_path, "kit")
    for label, (start, stop, _, _, level) in blocks.items():
        amps = [corners.read_printed(output, f"amps_{label}r{run}", "kit", DeckError) for run in (0, 1)]
        drop = [volts[run][start] - volts[run][stop] for run in (0, 1)]
        kit_ohm = (drop[1] - drop[0]) / (amps[1] - amps[0])
        assert amps[1] - amps[0] == pytest.approx(local_tree.TEST_AMPS, rel=1e-3)
        assert result["ron"][level] == pytest.approx(kit_ohm, rel=2e-3), label


# The study's peak of one gate of each leaf (doc/study/gates.csv) lies within
# a few per cent of the tree's, whose path at 0.89 V sits near the 0.91 V peak.
def test_ron_near_the_study_peak(schematic_ss_cold, root):
    _, result = schematic_ss_cold
    with open(root / "doc" / "study" / "gates.csv") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    peak = {row["lp"]: float(row["peak_ron_ohm"]) for row in rows
            if row["kind"] == "row" and row["wn"] == "1" and row["wp"] == "2" and row["corner"] == "ss_cold"}
    assert result["ron"][0] == pytest.approx(peak["0.15"], rel=0.05)
    assert 3 * result["ron"][3] == pytest.approx(peak["0.18"], rel=0.08)


def test_schematic_checks_hold(schematic_ss_cold):
    _, result = schematic_ss_cold
    assert not local_tree.failed_checks(result)
    assert all(value > 0 for value in result["cap"].values())


# PATH BENCH WITH LOCAL TREES
LOCAL = {"subckt": "tree16"}


def test_local_rows_replace_the_local_pairs(ideal):
    local = dict(LOCAL, netlist=ideal.resolve())
    deck = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, ["* no models"], 0, 144, local=local)
    plain = path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, ["* no models"], 0, 144)
    assert not re.search(r"^x[0-3]_\d+_\d+ ", deck, re.M)
    assert re.findall(r"^x[4-7]_\d+_\d+ .*$", deck, re.M) == re.findall(r"^x[4-7]_\d+_\d+ .*$", plain, re.M)
    rows = re.findall(r"^xrow(\d+) (.*) tree16$", deck, re.M)
    assert [int(row) for row, _ in rows] == path.bench_rows(treedeck.stand_in_choice(), 144) == [1, 8, 9, 11, 13]
    words = dict(rows)["9"].split()
    assert words[:16] == [f"t{tap}" for tap in range(144, 160)]
    assert words[16:] == ["n3_9", "s0", "sb0", "s1", "sb1", "s2", "sb2", "s3", "sb3", "vdd", "0"]
    assert f".include {ideal.resolve()}" in deck
    assert not re.search(r"^s[ab][0-3]_", deck, re.M)


def test_local_rows_need_an_absolute_path():
    with pytest.raises(DeckError, match="absolute path"):
        path.step_deck(treedeck.stand_in_choice(), VDD, UNIT, ["* no models"], 0, 144,
                       local=dict(LOCAL, netlist="netlist/tree16.spice"))


def test_whole_tree_refuses_local_rows(tmp_path):
    with pytest.raises(DeckError, match="whole tree"):
        path.run_corner(treedeck.stand_in_choice(), IDEAL_SETUP, tmp_path, whole=True,
                        local=dict(LOCAL, netlist="/x/tree16.spice"))


@pytest.fixture
def ideal_leaf(cases):
    template = (cases / "path_ideal_mux2.sp").read_text()
    return lambda spec, name: template.replace("{name}", name)


# With the ideal local trees the bench is the tap behind the string's
# Thevenin resistance and four on-gates (three of 20 kohm and level 3's
# third) into 1 pF, and the global levels' 1 ohm.  The trees' 10 fF
# capacitor is left out: on the taps beside 144 each such one slows the
# string by about 0.35 ns.
def test_ideal_local_rows_settle_as_rc(ideal, ideal_leaf, tmp_path):
    need_ngspice()
    netlist = tmp_path / "ideal_without_capacitor.spice"
    netlist.write_text(re.sub(r"^Cprobe .*\n", "", ideal.read_text(), flags=re.M))
    assert "Cprobe" not in netlist.read_text()
    results = path.run_corner(treedeck.stand_in_choice(), IDEAL_SETUP, tmp_path, steps=[(0, 144)], dc_codes=[],
                              leaf=ideal_leaf, local=dict(LOCAL, netlist=netlist))
    step, point = results
    tau_ns = (UNIT * 144 * 112 / 256 + 3 * IDEAL_OHM + IDEAL_OHM / 3 + 4) * 1e-12 * 1e9
    assert step["settle_ns"] == pytest.approx(math.log(288) * tau_ns, abs=0.01 * tau_ns)
    assert step["start_lsb"] == pytest.approx(0, abs=1e-6)
    assert point["case"] == "dc"
    assert point["out_lsb"] == pytest.approx(0, abs=1e-6)


def test_schematic_rows_hold_the_tap(root, tmp_path):
    # the schematic trees with the study's levels 4 to 7, wells and wiring at ss:
    # OUT sits on tap 144 within the study's leakage bound
    need_ngspice()
    choice = treedeck.read_choice(root / "doc" / "study" / "choice.json")
    setup = treedeck.corner_setup("ss")
    result = path.run_dc(choice, setup, 144, tmp_path, local=dict(LOCAL, netlist=local_tree.NETLIST))
    assert abs(result["out_lsb"]) < 0.045
    assert abs(result["tap_lsb"]) < 0.045


# COMMAND LINE
def test_cli_writes_rows(run_module, ideal, tmp_path):
    # The ideal tree holds no capacitance but on n1_3, so its own capacitances are left out.
    arguments = ["--netlist", ideal, "--corner", "ss", "--code", "13", "--no-steps", "--no-own",
                 "--run-dir", tmp_path / "runs", "--csv", tmp_path / "local.csv"]
    arguments += [word for schematic, name in IDEAL_NODES.items() for word in ("--node", f"{schematic}={name}")]
    result = run_module("local_tree", *arguments)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "local.csv").read_text().splitlines()
    assert lines[0].startswith("# python3 -m ladder_study.local_tree --netlist ")
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    assert rows[0] == local_tree.COLUMNS
    values = {row[2]: (row[3], float(row[4])) for row in rows[1:]}
    assert values["ron_l0"] == ("T13 n0_6", pytest.approx(IDEAL_OHM, rel=1e-6))
    assert values["ron_l3"] == ("n2_1 Y", pytest.approx(IDEAL_OHM / 3, rel=1e-6))
    assert values["cap_n1"] == ("n1_3", pytest.approx(10e-15, rel=1e-5))
    assert abs(values["cap_y_tenth"][1]) < 0.01
    assert {row[0] for row in rows[1:]} == {"ss"}
    assert len(rows) - 1 == 4 + 6 + 4 + 6


# OWN CAPACITANCE
def test_own_capacitance_of_the_ideal_tree(ideal, tmp_path):
    """Every gate off: n1_3 carries exactly its 10 fF, and n0_6 next to it none, which is refused."""
    need_ngspice()
    own, change = local_tree.own_capacitance(ideal.resolve(), IDEAL_SETUP, "n1_3", tmp_path, IDEAL_NODES)
    assert own == pytest.approx(10e-15, rel=1e-4)
    assert abs(change) < 1e-4
    with pytest.raises(DeckError, match="n0_6 reads 0 F, not a positive capacitance"):
        local_tree.own_capacitance(ideal.resolve(), IDEAL_SETUP, "n0_6", tmp_path, IDEAL_NODES)


def test_own_capacitance_of_a_node_outside_the_list_fails(ideal):
    with pytest.raises(DeckError, match="not T8"):
        local_tree.own_deck(ideal.resolve(), VDD, ["* no models"], "T8", IDEAL_NODES)


def test_own_capacitance_of_a_node_the_netlist_lacks_fails(ideal, tmp_path):
    need_ngspice()
    with pytest.raises(DeckError):
        local_tree.own_capacitance(ideal.resolve(), IDEAL_SETUP, "n1_3", tmp_path)


def test_own_deck_holds_every_other_node(ideal):
    deck = local_tree.own_deck(ideal.resolve(), VDD, ["* no models"], "n1_3", IDEAL_NODES)
    held = re.findall(r"^vheld\d+ (\S+) hold dc 0$", deck, re.M)
    assert len(held) == 16 + 8 + 14 + 1 - 1   # ports but the supplies, inner nodes, less the probe
    assert "i_n1_3_m" not in held and "i_n0_6_m" in held and "p_t13" in held and "p_y" in held
    assert re.search(r"^iprobe 0 i_n1_3_m dc 0 ac 1$", deck, re.M)


def test_own_capacitance_of_a_node_pulled_away_fails(cases, tmp_path):
    """1 nA on 1 Gohm puts n1_3 1 V from the held level, so its junctions would sit at another bias."""
    need_ngspice()
    with pytest.raises(DeckError, match=r"n1_3 settles \+1e\+03 mV from the held level"):
        local_tree.own_capacitance((cases / "local_tree_leaky.spice").resolve(), IDEAL_SETUP, "n1_3", tmp_path,
                                   IDEAL_NODES)


@pytest.mark.parametrize("amps, fails", [(9e-12, False), (11e-12, True)])
def test_own_capacitance_offset_just_inside_and_past_the_limit(cases, tmp_path, amps, fails):
    """On 1 Gohm, 9 pA puts n1_3 9 mV off the held level and 11 pA 11 mV, either side of 10 mV."""
    need_ngspice()
    text = (cases / "local_tree_leaky.spice").read_text().replace("ileak VSS n1_3_m 1n", f"ileak VSS n1_3_m {amps!r}")
    netlist = tmp_path / "leaky.spice"
    netlist.write_text(text)
    if fails:
        with pytest.raises(DeckError, match=r"n1_3 settles \+11 mV from the held level"):
            local_tree.own_capacitance(netlist, IDEAL_SETUP, "n1_3", tmp_path, IDEAL_NODES)
    else:
        own, _ = local_tree.own_capacitance(netlist, IDEAL_SETUP, "n1_3", tmp_path, IDEAL_NODES)
        assert own == pytest.approx(10e-15, rel=1e-4)
