import argparse
import sys

import numpy as np
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ladder_eval import settle
from ladder_study import area, corners, estimate, treedeck, wells
from ladder_study.treedeck import CODES, LEVELS, DeckError

STEPS = [(0, 144), (255, 144), (0, 255), (127, 128)]
DC_CODES = [63, 64, 127, 128, 191, 192]
EDGE_START = 1e-6
EDGE = 1e-9
HOLD = 1.5e-6
TMAX = 0.5e-9  # largest time step, kept over the whole run
LOAD = 1e-12
SWITCH_MODEL = ".model tieswitch sw vt=0.5 vh=0 ron=1 roff=1e14"


def edge_time():
    return EDGE_START + EDGE / 2


def hold_end(hold=HOLD):
    return edge_time() + hold


# PAIRS OF THE BENCH
# The bench holds b's own path and, for every level k above 0, the chain that
# passes tap b ^ 2^k to the off input of b's level-k pair.  Every other input
# of these pairs is tied straight to the tap that its subtree selects.
def bench_pairs(to_code):
    pairs = set()
    for target in [to_code] + [to_code ^ (1 << level) for level in range(1, LEVELS)]:
        pairs.update((level, index) for level, index, _ in treedeck.path_pairs(target))
    return sorted(pairs)


def anchor(level, index, side, code):
    """Tap that the input on side of pair (level, index) is tied to for code."""
    return ((2 * index + side) << level) + (code & ((1 << level) - 1))


# DECK
def select_lines(from_code, to_code, vdd):
    lines = []
    before = treedeck.select_volts(from_code, vdd)
    after = treedeck.select_volts(to_code, vdd)
    start, stop = EDGE_START, EDGE_START + EDGE
    for level in range(LEVELS):
        for name, node, old, new in ((f"vs{level}", f"s{level}", before[level][0], after[level][0]),
                                     (f"vsb{level}", f"sb{level}", before[level][1], after[level][1])):
            if old == new:
                lines.append(f"{name} {node} 0 {old!r}")
            else:
                lines.append(f"{name} {node} 0 pwl(0 {old!r} {start!r} {old!r} {stop!r} {new!r})")
    lines += [f"vphase phase 0 pwl(0 0 {start!r} 0 {stop!r} 1)", "vone one 0 1"]
    return lines


def tied_input(level, index, side, from_code, to_code):
    """Node that a free input of pair (level, index) is tied to, and the switches of its tie."""
    before = anchor(level, index, side, from_code)
    after = anchor(level, index, side, to_code)
    if before == after:
        return treedeck.tap_node(after), []
    # A tie whose tap moves with the code changes over at the edge through
    # ideal switches, so that it sits at its own tap before and after.
    tie = f"tie{level}_{index}_{side}"
    return tie, [f"sa{level}_{index}_{side} {treedeck.tap_node(before)} {tie} one phase tieswitch",
                 f"sb{level}_{index}_{side} {treedeck.tap_node(after)} {tie} phase 0 tieswitch"]


def pair_network(choice, from_code, to_code, local=None, global_tree=None):
    """Pair instances of the bench and the ties of their free inputs.

    With local, the pairs of levels 0 to 3 are left to the local trees of
    local_tree_lines, which hold every input of those levels.  With
    global_tree, the pairs of levels 4 to 7 are left to global_tree_lines.
    """
    pairs = bench_pairs(to_code)
    present = set(pairs)
    lines, ties = [], []
    for level, index in pairs:
        if local is not None and level in area.LOCAL_LEVELS:
            continue
        if global_tree is not None and level in area.GLOBAL_LEVELS:
            continue
        count = choice[level][1]
        inputs = []
        for side, node in enumerate(treedeck.input_nodes(level, index)):
            if level == 0 or (level - 1, 2 * index + side) in present:
                inputs.append(node)
                continue
            node, switches = tied_input(level, index, side, from_code, to_code)
            inputs.append(node)
            ties += switches
        lines += treedeck.pair_lines(level, index, count, *inputs, treedeck.output_node(level, index),
                                     treedeck.wells_node(choice, level, index))
    return lines + ties


# LOCAL TREES FROM A NETLIST
# local names a netlist file and a 16:1 tree subcircuit in it, whose ports are
# T0..T15 Y S0 S0_B S1 S1_B S2 S2_B S3 S3_B VDD VSS in that order (as in
# netlist/tree16.spice).  Each row of the bench is then one instance of that
# tree on the row's 16 taps, with Y on the row's level-3 output, in place of
# the bench's pairs of levels 0 to 3.  The tree holds its own wells, so only
# the wells' junctions and the wiring of load_lines are added to it.
def local_tree_lines(local, rows):
    netlist = str(local["netlist"])
    if not Path(netlist).is_absolute() or any(character.isspace() for character in netlist):
        raise DeckError(f"local tree netlist '{netlist}' must be an absolute path without spaces")
    selects = " ".join(f"s{level} sb{level}" for level in area.LOCAL_LEVELS)
    lines = [f".include {netlist}"]
    for row in rows:
        taps = " ".join(treedeck.tap_node(area.ROW_UNITS * row + tap) for tap in range(area.ROW_UNITS))
        lines.append(f"xrow{row} {taps} {treedeck.output_node(area.LOCAL_LEVELS[-1], row)} {selects} vdd 0"
                     f" {local['subckt']}")
    return lines


# GLOBAL TREE FROM A NETLIST
# global_tree names a netlist file and a 16:1 tree subcircuit in it, whose
# ports are GLOBAL_PORTS in that order (as in netlist/global16.spice).  One
# instance of it takes the place of the bench's pairs of levels 4 to 7, OUT
# on the bench's out.  Its input Y(r) sits on the level-3 output of row r
# when that row is in the bench, and is otherwise tied, as a free level-4
# input of pair_network, to the tap that its subtree selects.  The netlist
# must hold its own wells.
GLOBAL_PORTS = ([f"Y{row}" for row in range(area.LOCAL_TREES)] + ["OUT"]
                + [name for level in area.GLOBAL_LEVELS for name in (f"S{level}", f"S{level}_B")] + ["VDD", "VSS"])


def global_tree_lines(global_tree, from_code, to_code, rows):
    netlist = str(global_tree["netlist"])
    if not Path(netlist).is_absolute() or any(character.isspace() for character in netlist):
        raise DeckError(f"global tree netlist '{netlist}' must be an absolute path without spaces")
    level = area.GLOBAL_LEVELS[0]
    inputs, ties = [], []
    for row in range(area.LOCAL_TREES):
        if row in rows:
            inputs.append(treedeck.output_node(level - 1, row))
            continue
        node, switches = tied_input(level, row // 2, row % 2, from_code, to_code)
        inputs.append(node)
        ties += switches
    selects = " ".join(f"s{level} sb{level}" for level in area.GLOBAL_LEVELS)
    return [f".include {netlist}",
            f"xglobal {' '.join(inputs)} out {selects} vdd 0 {global_tree['subckt']}"] + ties


def bench_rows(choice, to_code):
    """Local trees that hold a pair of the bench."""
    return sorted({treedeck.local_row(level, index) for level, index in bench_pairs(to_code)
                   if level in area.LOCAL_LEVELS})


def bench_body(choice, vdd, unit_ohm, header, from_code, to_code, leaf, title, wiring=None, local=None,
               global_tree=None):
    treedeck.check_choice(choice)
    treedeck.check_code(from_code)
    treedeck.check_code(to_code)
    lines = [title]
    lines += header
    lines += treedeck.leaf_definitions(choice, leaf)
    lines.append(SWITCH_MODEL)
    lines += treedeck.supply_lines(vdd)
    lines += treedeck.string_lines(unit_ohm, vdd)
    lines += select_lines(from_code, to_code, vdd)
    lines += pair_network(choice, from_code, to_code, local, global_tree)
    if local is not None:
        lines += local_tree_lines(local, bench_rows(choice, to_code))
    if global_tree is not None:
        lines += global_tree_lines(global_tree, from_code, to_code, bench_rows(choice, to_code))
    lines += treedeck.load_lines(choice, bench_rows(choice, to_code), wiring)
    lines.append(f"cload out 0 {LOAD!r}")
    return lines


def transient_lines(hold=HOLD, nodes=()):
    stop = hold_end(hold) + 1e-9
    # keep OUT only, so that memory does not grow with the hold
    lines = [".options reltol=1e-4 klu", ".save v(out)" + "".join(f" v({node})" for node in nodes),
             ".control", "set num_threads=1", f"tran 0.1n {stop!r} 0 {TMAX!r}", "set wr_vecnames",
             "wrdata step.txt v(out)"]
    if nodes:
        lines += ["set wr_singlescale", "wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes)]
    return lines + [".endc", ".end"]


def step_deck(choice, vdd, unit_ohm, header, from_code, to_code, leaf=treedeck.mux2_subckt, hold=HOLD,
              wiring=None, local=None, global_tree=None):
    title = f"Eight-pair path from code {from_code} to {to_code} into 1 pF"
    if global_tree is not None:
        title = f"Path from code {from_code} to {to_code} into 1 pF, levels 4 to 7 from {global_tree['subckt']}"
    lines = bench_body(choice, vdd, unit_ohm, header, from_code, to_code, leaf, title, wiring, local, global_tree)
    lines += transient_lines(hold)
    return "\n".join(lines) + "\n"


# FORWARD BIAS
# Every node of the whole tree is saved, and each pair's junctions are read
# against its wells: a row pair's n+ and p+ against the centre tap that holds
# both wells, a sorted pair's n+ against its p-well on a0 and its p+ against
# its n-well on a1.
def tree_nodes():
    nodes = [treedeck.tap_node(tap) for tap in range(treedeck.CODES + 1)]
    for level in range(LEVELS):
        nodes += [treedeck.output_node(level, index) for index in range(treedeck.pair_count(level))]
    return nodes


def forward_bias(choice, volts):
    """Largest forward bias (V) of any junction of each level over the run; volts maps node to samples."""
    worst = []
    for level, (spec, _) in enumerate(choice):
        found = None
        for index in range(treedeck.pair_count(level)):
            a0, a1 = treedeck.input_nodes(level, index)
            y = treedeck.output_node(level, index)
            if spec["kind"] == "row":
                centre = volts[treedeck.wells_node(choice, level, index)]
                bias = [abs(volts[node] - centre) for node in (a0, a1, y)]
            elif spec["kind"] == "sorted":
                bias = [volts[a0] - volts[a1], volts[a0] - volts[y], volts[y] - volts[a1]]
            else:
                continue
            peak = max(float(value.max()) for value in bias)
            found = peak if found is None else max(found, peak)
        worst.append(found)
    return worst


def read_nodes(path, nodes):
    """Samples of every saved node from a wrdata file with one time column and v(node) columns."""
    names = ["time"] + [f"v({node})" for node in nodes]
    try:
        with open(path) as stream:
            header = stream.readline().split()
            if [name.lower() for name in header] != names:
                raise DeckError(f"{path}:1: header must be time and the {len(nodes)} saved nodes")
            values = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise DeckError(f"{path}: a row is not {len(names)} numbers ({error})") from None
    if values.shape[0] < 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise DeckError(f"{path}: expected finite rows of {len(names)} numbers, found shape {values.shape}")
    return {node: values[:, column + 1] for column, node in enumerate(nodes)}


def tree_step_deck(choice, vdd, unit_ohm, header, from_code, to_code, leaf=treedeck.mux2_subckt, hold=HOLD,
                   wiring=None, nodes=()):
    """The same step on the whole tree of 255 pairs, which loads every tap of the string."""
    treedeck.check_choice(choice)
    treedeck.check_code(from_code)
    treedeck.check_code(to_code)
    lines = [f"Whole tree from code {from_code} to {to_code} into 1 pF"]
    lines += header
    lines += treedeck.leaf_definitions(choice, leaf)
    lines += treedeck.supply_lines(vdd)
    lines += treedeck.string_lines(unit_ohm, vdd)
    lines += select_lines(from_code, to_code, vdd)
    lines += treedeck.whole_tree(choice)
    lines += treedeck.load_lines(choice, wiring=wiring)
    lines.append(f"cload out 0 {LOAD!r}")
    lines += transient_lines(hold, nodes)
    return "\n".join(lines) + "\n"


def dc_deck(choice, vdd, unit_ohm, header, code, leaf=treedeck.mux2_subckt, local=None, global_tree=None):
    title = f"Eight-pair path at code {code}, operating point"
    if global_tree is not None:
        title = f"Path at code {code}, operating point, levels 4 to 7 from {global_tree['subckt']}"
    lines = bench_body(choice, vdd, unit_ohm, header, code, code, leaf, title, local=local, global_tree=global_tree)
    lines += [".options klu", ".control", "set num_threads=1", "option reltol=1e-6", "op",
              "set numdgt=12", "let out_volts = v(out)", f"let tap_volts = v({treedeck.tap_node(code)})",
              "print out_volts", "print tap_volts", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def read_printed(output, name, where):
    return corners.read_printed(output, name, where, DeckError)


def step_result(path, from_code, to_code, vdd, settled, case="step", hold=HOLD):
    """Settling of one step, by the mean of the last 100 ns and against the settled OUT of code b."""
    lsb = vdd / CODES
    try:
        time_points, out = settle.read_transient(path)
        end = hold_end(hold)
        result = settle.settle_ns(time_points, out, edge_time(), end, lsb)
        against_op = settle.settle_ns(time_points, out, edge_time(), end, lsb, final=settled)
        final = settle.final_value(time_points, out, end)
    except settle.SettleError as error:
        raise DeckError(str(error)) from None
    start = float(out[time_points <= EDGE_START][-1])
    return {"case": case, "from": from_code, "to": to_code, "settle_ns": float(result),
            "settle_op_ns": float(against_op), "start_lsb": start / lsb - from_code,
            "out_lsb": final / lsb - to_code, "tap_lsb": None}


def dc_result(output, code, vdd, where):
    lsb = vdd / CODES
    out = read_printed(output, "out_volts", where)
    tap = read_printed(output, "tap_volts", where)
    return {"case": "dc", "from": code, "to": code, "settle_ns": None, "settle_op_ns": None,
            "start_lsb": None, "out_lsb": out / lsb - code, "tap_lsb": tap / lsb - code,
            "out_volts": out}


def worst(results, key):
    """The result with the largest absolute value of key."""
    entries = [entry for entry in results if entry[key] is not None]
    if not entries:
        raise DeckError(f"no result holds {key}")
    return max(entries, key=lambda entry: abs(entry[key]))


# RUNS
def run_step(choice, setup, from_code, to_code, folder, leaf=treedeck.mux2_subckt, whole=False, hold=HOLD,
             forward=False, local=None, global_tree=None):
    """The step's OUT file, and with forward set the worst forward bias per level of the whole tree."""
    folder = Path(folder) / f"{'tree_' if whole else ''}step_{from_code}_{to_code}"
    wiring = setup.get("wiring_farad")
    if whole and (local is not None or global_tree is not None):
        raise DeckError("the whole tree takes no tree netlist")
    if whole:
        nodes = tree_nodes() if forward else ()
        deck = tree_step_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], from_code, to_code, leaf,
                              hold, wiring, nodes)
    else:
        deck = step_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], from_code, to_code, leaf, hold,
                         wiring, local, global_tree)
    treedeck.run_ngspice(deck, folder, "step")
    if whole and forward:
        return folder / "step.txt", forward_bias(choice, read_nodes(folder / "nodes.txt", nodes))
    return folder / "step.txt", None


def run_dc(choice, setup, code, folder, leaf=treedeck.mux2_subckt, local=None, global_tree=None):
    folder = Path(folder) / f"dc_{code}"
    deck = dc_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], code, leaf, local, global_tree)
    output = treedeck.run_ngspice(deck, folder, "dc")
    return dc_result(output, code, setup["vdd"], folder / "dc.log")


def run_tree_dc(choice, setup, codes, folder, leaf=treedeck.mux2_subckt):
    """Settled OUT of the whole tree at each code."""
    folder = Path(folder) / "tree_dc"
    deck = treedeck.tree_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], codes, leaf)
    treedeck.run_ngspice(deck, folder, "tree_dc")
    results = treedeck.tree_results(folder / "tree_dc.txt", codes, setup["vdd"])
    return {entry["code"]: entry["out_volts"] for entry in results}


def run_corner(choice, setup, folder, steps=STEPS, dc_codes=DC_CODES, jobs=2, leaf=treedeck.mux2_subckt,
               whole=False, hold=HOLD, forward=False, local=None, global_tree=None):
    """Step and dc results of one corner; every step's end code also gets an operating point.

    With whole set, every step is also run on the whole tree, and measured
    against the whole tree's operating point at its end code.  With local,
    the bench's rows are local trees from a netlist (local_tree_lines), and
    with global_tree its levels 4 to 7 are one tree from a netlist
    (global_tree_lines).
    """
    if jobs not in (1, 2):
        raise DeckError(f"at most 2 ngspice runs side by side, {jobs} asked for")
    if whole and (local is not None or global_tree is not None):
        raise DeckError("the whole tree takes no tree netlist")
    codes = list(dc_codes) + sorted({b for _, b in steps} - set(dc_codes))
    ends = sorted({b for _, b in steps})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        if whole:
            tree_waves = [pool.submit(run_step, choice, setup, a, b, folder, leaf, True, hold, forward)
                          for a, b in steps]
            tree_points = pool.submit(run_tree_dc, choice, setup, ends, folder, leaf)
        waves = [pool.submit(run_step, choice, setup, a, b, folder, leaf, False, hold, local=local,
                             global_tree=global_tree) for a, b in steps]
        points = [pool.submit(run_dc, choice, setup, code, folder, leaf, local, global_tree) for code in codes]
        points = {code: future.result() for code, future in zip(codes, points)}
        waves = [future.result() for future in waves]
        if whole:
            tree_waves = [future.result() for future in tree_waves]
            tree_points = tree_points.result()
    results = [step_result(wave, a, b, setup["vdd"], points[b]["out_volts"], hold=hold)
               for (wave, _), (a, b) in zip(waves, steps)]
    if whole:
        for (wave, bias), (a, b) in zip(tree_waves, steps):
            results.append(step_result(wave, a, b, setup["vdd"], tree_points[b], case="tree_step", hold=hold))
            results[-1]["forward_v"] = bias
    return results + [points[code] for code in codes]


# COMMAND LINE
# The final value is the mean of the last 100 ns, so a hold needs twice that.
hold_option = estimate.whole_number_option("hold in ns", 200)
code_option = estimate.whole_number_option("end code", 0, CODES - 1)


def wiring_farad(choice):
    try:
        return wells.wire_farad([{"spec": spec, "count": count} for spec, count in choice])
    except wells.WellError as error:
        raise DeckError(str(error)) from None


def rows_of(results, forward=False):
    rows = []
    for entry in results:
        rows.append([entry["case"], str(entry["from"]), str(entry["to"]),
                     treedeck.number(entry["settle_ns"], 5), treedeck.number(entry["settle_op_ns"], 5),
                     treedeck.number(entry["start_lsb"], 4), treedeck.number(entry["out_lsb"], 4),
                     treedeck.number(entry["tap_lsb"], 4)])
        if forward:
            rows[-1] += [treedeck.number(value, 4) for value in (entry.get("forward_v") or [None] * LEVELS)]
    return rows


COLUMNS = ["case", "from_code", "to_code", "settle_ns", "settle_to_op_ns", "start_error_lsb", "out_error_lsb",
           "tap_error_lsb"]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.path")
    treedeck.choice_arguments(parser)
    parser.add_argument("--corner", required=True, nargs="+")
    parser.add_argument("--out-dir", help="folder of the path_<corner>.csv files (default: none written)")
    parser.add_argument("--run-dir", help="folder of the ngspice runs (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs side by side")
    parser.add_argument("--whole-tree", action="store_true",
                        help="run every step on the whole tree as well (rows tree_step)")
    parser.add_argument("--hold-ns", type=hold_option, default=round(HOLD * 1e9),
                        help=f"hold after each step edge (default {HOLD * 1e9:.0f})")
    parser.add_argument("--end", type=code_option, action="append", default=[],
                        help="also step to this code from 0 and from 255 (repeat)")
    parser.add_argument("--forward-bias", action="store_true",
                        help="save every node of the whole tree and report the worst forward bias per level")
    parser.add_argument("--no-wiring", action="store_true", help="leave out the estimated tap wiring")
    options = parser.parse_args(arguments)
    if options.forward_bias and not options.whole_tree:
        parser.error("--forward-bias needs --whole-tree")
    steps = STEPS + [step for end in options.end for step in ((0, end), (CODES - 1, end)) if step not in STEPS]

    status = 0
    try:
        choice, choice_note = treedeck.load(options)
    except DeckError as error:
        print(f"ladder_study.path: {error}", file=sys.stderr)
        return 1
    print(choice_note)
    base = Path(options.run_dir or tempfile.mkdtemp(prefix="path."))

    for name in options.corner:
        try:
            setup = treedeck.corner_setup(name)
            if not options.no_wiring:
                setup["wiring_farad"] = wiring_farad(choice)
            start = time.monotonic()
            results = run_corner(choice, setup, base / name, steps, jobs=options.jobs, whole=options.whole_tree,
                                 hold=options.hold_ns * 1e-9, forward=options.forward_bias)
            seconds = time.monotonic() - start
            stepped = [entry for entry in results if entry["case"] != "dc"]
            slowest = {case: (worst([entry for entry in stepped if entry["case"] == case], "settle_ns"),
                              worst([entry for entry in stepped if entry["case"] == case], "settle_op_ns"))
                       for case in sorted({entry["case"] for entry in stepped})}
            largest = worst([entry for entry in results if entry["case"] == "dc" and entry["to"] in DC_CODES],
                            "out_lsb")
        except DeckError as error:
            print(f"ladder_study.path: corner {name}: {error}", file=sys.stderr)
            status = 1
            continue

        print(f"corner {name}: vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.2f} ohm with wiring,"
              f" {seconds:.0f} s in {base / name}")
        for entry in results:
            if entry["case"] == "dc":
                print(f"  dc code {entry['to']:>3}: out {entry['out_lsb']:+.4f} LSB, tap {entry['tap_lsb']:+.4f} LSB")
                continue
            label = "path" if entry["case"] == "step" else "tree"
            print(f"  {label} step {entry['from']:>3} to {entry['to']:>3}: settle {entry['settle_ns']:7.1f} ns"
                  f" ({entry['settle_op_ns']:7.1f} ns to the operating point),"
                  f" start {entry['start_lsb']:+.3f} LSB, final {entry['out_lsb']:+.3f} LSB")
            if entry.get("forward_v"):
                print("    worst forward bias per level (V): "
                      + " ".join("-" if value is None else f"{value:.3f}" for value in entry["forward_v"]))
        for case, (by_mean, by_point) in slowest.items():
            print(f"  slowest {case} {by_mean['from']} to {by_mean['to']}: {by_mean['settle_ns']:.1f} ns,"
                  f" against the operating point {by_point['from']} to {by_point['to']}:"
                  f" {by_point['settle_op_ns']:.1f} ns")
        print(f"  largest dc error: code {largest['to']}, {largest['out_lsb']:+.4f} LSB")

        if options.out_dir:
            notes = [choice_note,
                     f"corner {name}, vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.3f} ohm"
                     f" (kit unit plus {treedeck.WIRING_OHM} ohm wiring), ngspice {seconds:.0f} s for all cases",
                     f"hold {options.hold_ns} ns after each step edge;"
                     " settle_ns takes the final value as the mean of the last 100 ns of the hold,"
                     " settle_to_op_ns takes the operating point of the end code",
                     "errors are in LSB of vdd/256 against the ideal tap of the unloaded string",
                     "in rows step and dc only the bench's own pairs leak and load the string"
                     " (the path and the chains of its siblings), rows tree_step hold all 255 pairs",
                     "wells of the local trees from the area model; tap wiring "
                     + ("left out" if options.no_wiring else f"{setup['wiring_farad'] * 1e15:.2f} fF per tap")]
            if options.forward_bias:
                notes.append("forward_v_l0..l7: worst forward bias of any junction of the level over the step (V)")
            columns = COLUMNS + ([f"forward_v_l{level}" for level in range(LEVELS)] if options.forward_bias else [])
            treedeck.write_csv(Path(options.out_dir) / f"path_{name}.csv",
                               treedeck.command_line("ladder_study.path", arguments), notes, columns,
                               rows_of(results, options.forward_bias))
    return status


if __name__ == "__main__":
    sys.exit(main())
