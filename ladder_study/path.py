import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ladder_eval import settle
from ladder_study import corners, estimate, treedeck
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


def pair_network(choice, from_code, to_code):
    """Pair instances of the bench and the ties of their free inputs."""
    pairs = bench_pairs(to_code)
    present = set(pairs)
    lines, ties = [], []
    for level, index in pairs:
        count = choice[level][1]
        inputs = []
        for side, node in enumerate(treedeck.input_nodes(level, index)):
            if level == 0 or (level - 1, 2 * index + side) in present:
                inputs.append(node)
                continue
            before = anchor(level, index, side, from_code)
            after = anchor(level, index, side, to_code)
            if before == after:
                inputs.append(treedeck.tap_node(after))
                continue
            # A tie whose tap moves with the code changes over at the edge through
            # ideal switches, so that it sits at its own tap before and after.
            tie = f"tie{level}_{index}_{side}"
            inputs.append(tie)
            ties += [f"sa{level}_{index}_{side} {treedeck.tap_node(before)} {tie} one phase tieswitch",
                     f"sb{level}_{index}_{side} {treedeck.tap_node(after)} {tie} phase 0 tieswitch"]
        lines += treedeck.pair_lines(level, index, count, *inputs, treedeck.output_node(level, index))
    return lines + ties


def bench_body(choice, vdd, unit_ohm, header, from_code, to_code, leaf, title):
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
    lines += pair_network(choice, from_code, to_code)
    lines.append(f"cload out 0 {LOAD!r}")
    return lines


def transient_lines(hold=HOLD):
    stop = hold_end(hold) + 1e-9
    # keep OUT only, so that memory does not grow with the hold
    return [".options reltol=1e-4 klu", ".save v(out)", ".control", "set num_threads=1",
            f"tran 0.1n {stop!r} 0 {TMAX!r}",
            "set wr_vecnames", "wrdata step.txt v(out)", ".endc", ".end"]


def step_deck(choice, vdd, unit_ohm, header, from_code, to_code, leaf=treedeck.mux2_subckt, hold=HOLD):
    lines = bench_body(choice, vdd, unit_ohm, header, from_code, to_code, leaf,
                       f"Eight-pair path from code {from_code} to {to_code} into 1 pF")
    lines += transient_lines(hold)
    return "\n".join(lines) + "\n"


def tree_step_deck(choice, vdd, unit_ohm, header, from_code, to_code, leaf=treedeck.mux2_subckt, hold=HOLD):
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
    lines.append(f"cload out 0 {LOAD!r}")
    lines += transient_lines(hold)
    return "\n".join(lines) + "\n"


def dc_deck(choice, vdd, unit_ohm, header, code, leaf=treedeck.mux2_subckt):
    lines = bench_body(choice, vdd, unit_ohm, header, code, code, leaf,
                       f"Eight-pair path at code {code}, operating point")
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
def run_step(choice, setup, from_code, to_code, folder, leaf=treedeck.mux2_subckt, whole=False, hold=HOLD):
    make = tree_step_deck if whole else step_deck
    folder = Path(folder) / f"{'tree_' if whole else ''}step_{from_code}_{to_code}"
    deck = make(choice, setup["vdd"], setup["unit_ohm"], setup["header"], from_code, to_code, leaf, hold)
    treedeck.run_ngspice(deck, folder, "step")
    return folder / "step.txt"


def run_dc(choice, setup, code, folder, leaf=treedeck.mux2_subckt):
    folder = Path(folder) / f"dc_{code}"
    deck = dc_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], code, leaf)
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
               whole=False, hold=HOLD):
    """Step and dc results of one corner; every step's end code also gets an operating point.

    With whole set, every step is also run on the whole tree, and measured
    against the whole tree's operating point at its end code.
    """
    if jobs not in (1, 2):
        raise DeckError(f"at most 2 ngspice runs side by side, {jobs} asked for")
    codes = list(dc_codes) + sorted({b for _, b in steps} - set(dc_codes))
    ends = sorted({b for _, b in steps})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        if whole:
            tree_waves = [pool.submit(run_step, choice, setup, a, b, folder, leaf, True, hold) for a, b in steps]
            tree_points = pool.submit(run_tree_dc, choice, setup, ends, folder, leaf)
        waves = [pool.submit(run_step, choice, setup, a, b, folder, leaf, False, hold) for a, b in steps]
        points = [pool.submit(run_dc, choice, setup, code, folder, leaf) for code in codes]
        points = {code: future.result() for code, future in zip(codes, points)}
        waves = [future.result() for future in waves]
        if whole:
            tree_waves = [future.result() for future in tree_waves]
            tree_points = tree_points.result()
    results = [step_result(wave, a, b, setup["vdd"], points[b]["out_volts"], hold=hold)
               for wave, (a, b) in zip(waves, steps)]
    if whole:
        results += [step_result(wave, a, b, setup["vdd"], tree_points[b], case="tree_step", hold=hold)
                    for wave, (a, b) in zip(tree_waves, steps)]
    return results + [points[code] for code in codes]


# COMMAND LINE
# The final value is the mean of the last 100 ns, so a hold needs twice that.
hold_option = estimate.whole_number_option("hold in ns", 200)


def rows_of(results):
    rows = []
    for entry in results:
        rows.append([entry["case"], str(entry["from"]), str(entry["to"]),
                     treedeck.number(entry["settle_ns"], 5), treedeck.number(entry["settle_op_ns"], 5),
                     treedeck.number(entry["start_lsb"], 4), treedeck.number(entry["out_lsb"], 4),
                     treedeck.number(entry["tap_lsb"], 4)])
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
    options = parser.parse_args(arguments)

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
            start = time.monotonic()
            results = run_corner(choice, setup, base / name, jobs=options.jobs, whole=options.whole_tree,
                                 hold=options.hold_ns * 1e-9)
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
                     " (the path and the chains of its siblings), rows tree_step hold all 255 pairs"]
            treedeck.write_csv(Path(options.out_dir) / f"path_{name}.csv",
                               treedeck.command_line("ladder_study.path", arguments), notes, COLUMNS,
                               rows_of(results))
    return status


if __name__ == "__main__":
    sys.exit(main())
