import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ladder_study import area, corners, decoder, local_tree, treedeck, wells
from ladder_study.treedeck import DeckError, command_line, number, read_choice, run_ngspice, write_csv

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "study" / "dec_bit.sp"
DUT = ROOT / "build" / "extracted" / "dec_bit.spice"
TREE = ROOT / "build" / "extracted" / "tree16.spice"
CHOICE = ROOT / "doc" / "study" / "choice.json"
RUN_DIR = ROOT / "build" / "dec_bit"
DUT_PORTS = ["D", "Q", "Q_B", "VDD", "VSS"]
CORNERS = ("ss_cold", "ff_hot")
MAX_RUNS = 3  # ngspice processes at once

# LIMITS (ns), the switch study's
DELAY_EDGE_LIMIT = decoder.DELAY_EDGE_LIMIT
SKEW_LIMIT = decoder.SKEW_LIMIT

COLUMNS = ["time", "v(d)", "v(q)", "v(q_b)", "v(near_s)", "v(near_sb)", "v(far_s)", "v(far_sb)", "idd"]
WAVE_FILE = "dec_bit.txt"
TREES = ("near", "far")
PHASES = ("s", "sb")
EDGES = ("rise", "fall")


class BenchError(Exception):
    pass


# FLOORPLAN (um)
# doc/tree16.rst: the 16 trees stand in two columns right of the array, two
# trees to a band of two row pitches, slot 2m in the inner column and slot
# 2m + 1 in the outer one, 5.5 um apart.  Each tree carries S0 and S0_B on
# metal 3 lines 0.4 um wide at 0.8 um pitch from y 0.59 um to its top, which
# its extraction holds.  What joins them is not drawn yet, so it is
# estimated: in each column the lines run on across the gaps between
# trees, a metal 4 trunk of each phase at the tracks' 0.6 um pitch joins the
# two columns at mid height, between bands 3 and 4, and runs on to the
# decoder, taken as 10 um past the outer column.
TREE_WIDTH = 37.45
TREE_HEIGHT = 13.46
LINE_START = 0.59          # the select line's bottom in the tree
LINE_X = 2.135             # S0's line from the tree's west side
COLUMN_GAP = 5.5
DECODER_CLEARANCE = 10.0
BAND = 2 * area.ROW_HEIGHT
BANDS = area.LOCAL_TREES // 2
MIDDLE_BAND = BANDS // 2   # the trunk meets each column below this band's tree
NEAR_SLOT = 2 * (MIDDLE_BAND - 1) + 1
FAR_SLOT = 0

# width, space to the other phase, space to a grounded neighbour (None: none near)
LINES = {3: (0.40, 0.40, None), 4: (0.30, 0.30, 0.30)}
TECH = "sky130A/libs.tech/magic/sky130A.tech"


def slot_row(slot):
    """String row of the tree in a slot; ladder256 places row r at slot r / 2 (even r) or 15 - r // 2 (odd r)."""
    if not isinstance(slot, int) or not 0 <= slot < area.LOCAL_TREES:
        raise BenchError(f"slot {slot!r} is not a whole number from 0 to {area.LOCAL_TREES - 1}")
    half = area.LOCAL_TREES // 2
    return 2 * slot if slot < half else 2 * (area.LOCAL_TREES - 1 - slot) + 1


def select_node(slot, phase):
    if slot == NEAR_SLOT:
        return f"near_{phase}"
    if slot == FAR_SLOT:
        return f"far_{phase}"
    return f"{phase}_{slot}"


def ohm_per_square(number):
    """Sheet resistance of a metal from the kit's Magic technology file."""
    try:
        path = Path(corners.pdk_root(), TECH)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    found = re.findall(rf"^\s*resist\s+\(allm{number}\)/metal{number}\s+([0-9.]+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"{path} gives no sheet resistance for metal{number}")
    return float(found[0]) / 1000


def line_figures(number):
    """Ohm, farad to ground and farad to the other phase, each per um, of one select line."""
    width, pair, outer = LINES[number]
    try:
        plain = wells.metal_farad_per_um(number, width)
        side = (wells.metal_farad_per_um(number, width, pair) - plain) / 2
        grounded = plain if outer is None else plain + (wells.metal_farad_per_um(number, width, outer) - plain) / 2
    except (wells.WellError, corners.CornerError) as error:
        raise BenchError(str(error)) from None
    return {"ohm": ohm_per_square(number) / width, "ground": grounded, "couple": side}


def wiring_segments():
    """(from, to, metal, um) of the select wiring of one phase, nodes named as for phase s."""
    gap = BAND - TREE_HEIGHT + LINE_START
    segments = []
    for column in (0, 1):
        junction = f"j{column}"
        slots = [2 * band + column for band in range(BANDS)]
        for lower, upper in zip(slots, slots[1:]):
            if upper // 2 == MIDDLE_BAND:
                segments.append((f"tree{lower}", junction, 3, gap / 2))
                segments.append((junction, f"tree{upper}", 3, gap / 2))
            else:
                segments.append((f"tree{lower}", f"tree{upper}", 3, gap))
    outer_line = TREE_WIDTH + COLUMN_GAP + LINE_X
    segments.append(("q", "j1", 4, 2 * TREE_WIDTH + COLUMN_GAP - outer_line + DECODER_CLEARANCE))
    segments.append(("j1", "j0", 4, TREE_WIDTH + COLUMN_GAP))
    return segments


def wiring_lines(scale=1.0):
    """R and C of both phases' select wiring; C to the other phase is drawn between them."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale >= 0):
        raise BenchError(f"wiring scale must be a number of at least 0, found {scale!r}")
    figures = {number: line_figures(number) for number in LINES}

    def node(name, phase):
        if name == "q":
            return "q" if phase == "s" else "q_b"
        if name.startswith("tree"):
            return select_node(int(name[4:]), phase)
        return f"{name}_{phase}"

    lines = []
    for index, (start, end, metal, length) in enumerate(wiring_segments()):
        line = figures[metal]
        for phase in PHASES:
            a, b = node(start, phase), node(end, phase)
            lines.append(f"rw{index}_{phase} {a} {b} {line['ohm'] * length!r}")
            for end_index, point in enumerate((a, b)):
                lines.append(f"cw{index}_{phase}{end_index} {point} 0 {scale * line['ground'] * length / 2!r}")
        for end_index, (a, b) in enumerate(((node(start, "s"), node(start, "sb")), (node(end, "s"), node(end, "sb")))):
            lines.append(f"cx{index}_{end_index} {a} {b} {scale * line['couple'] * length / 2!r}")
    return lines


def wiring_totals():
    """Farad to ground and to the other phase of one phase's whole select wiring, and its um on each metal."""
    figures = {number: line_figures(number) for number in LINES}
    totals = {"ground": 0.0, "couple": 0.0, "um": {number: 0.0 for number in LINES}}
    for _, _, metal, length in wiring_segments():
        totals["ground"] += figures[metal]["ground"] * length
        totals["couple"] += figures[metal]["couple"] * length
        totals["um"][metal] += length
    return totals


# NETLISTS
def subckt_ports(text, name):
    """Ports of the one subcircuit of that name in a SPICE text."""
    found = []
    for statement in local_tree._statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found.append([word for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise BenchError(f"expected one subcircuit '{name}', found {len(found)}")
    return found[0]


def check_dut(netlist):
    """Absolute path of a dec_bit netlist with the ports D Q Q_B VDD VSS."""
    netlist = Path(netlist).resolve()
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{netlist}: file is not text") from None
    try:
        ports = subckt_ports(text, "dec_bit")
    except BenchError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if [port.upper() for port in ports] != DUT_PORTS:
        raise BenchError(f"{netlist}: dec_bit has ports '{' '.join(ports)}', expected '{' '.join(DUT_PORTS)}'")
    return netlist


def check_tree(netlist):
    try:
        return local_tree.check_netlist(netlist)
    except DeckError as error:
        raise BenchError(str(error)) from None


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def spaced(path):
    if any(character.isspace() for character in str(path)):
        raise BenchError(f"path '{path}' must hold no spaces")
    return str(path)


# LOAD
# Every tree takes the taps of its own string row from ideal sources, its
# wells on T8 as in its netlist, and holds levels 1 to 3 with S low.
def load_lines(tree, vdd, scale=1.0):
    lines = [f".include {spaced(tree)}"]
    static = " ".join(["0", "vdd_leaf"] * 3)
    for slot in range(area.LOCAL_TREES):
        first = slot_row(slot) * area.ROW_UNITS
        taps = " ".join(f"t{first + tap}" for tap in range(area.ROW_UNITS))
        lines.append(f"xtree{slot} {taps} y{slot} {select_node(slot, 's')} {select_node(slot, 'sb')} {static}"
                     f" vdd_leaf 0 tree16")
    for tap in range(area.LOCAL_TREES * area.ROW_UNITS):
        lines.append(f"vt{tap} t{tap} 0 {tap * vdd / (area.LOCAL_TREES * area.ROW_UNITS)!r}")
    lines += wiring_lines(scale)
    return lines


def corner_lines(name):
    try:
        entry = corners.corner(name)
        header = corners.header(entry)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    return header + [f".param vdd = {float(entry['vdd'])!r}"], float(entry["vdd"])


# DECK
def spice_number(text):
    try:
        return treedeck.spice_number(text)
    except ValueError as error:
        raise BenchError(str(error)) from None


def read_deck(path=DECK):
    """The deck's text and its transient's stop time (s)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)
    if len(stops) != 1:
        raise BenchError(f"{path}: expected one tran line, found {len(stops)}")
    return text, spice_number(stops[0])


def write_run(folder, corner, dut, tree, scale=1.0, deck=DECK):
    """The run folder's deck and include files; returns the deck text, vdd and stop time."""
    text, stop = read_deck(deck)
    header, vdd = corner_lines(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text("\n".join(header) + "\n")
    (folder / "dut.inc").write_text(f".include {spaced(dut)}\n")
    (folder / "load.inc").write_text("\n".join(load_lines(tree, vdd, scale)) + "\n")
    return text, vdd, stop


# MEASUREMENT
def read_wave(path, stop):
    """Arrays of the bench's wrdata file, which must run to stop (s)."""
    data = decoder.transient_columns(path, COLUMNS, BenchError)
    if data[0][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: the transient ends at {data[0][-1]:g} s, before {stop:g} s")
    names = ["time", "d", "q", "q_b", "near_s", "near_sb", "far_s", "far_sb", "idd"]
    return dict(zip(names, data))


def crossing(times, values, level, rising, start, stop):
    try:
        return decoder.crossing(times, values, level, rising, start, stop)
    except decoder.DecoderError as error:
        raise BenchError(str(error)) from None


def launches(wave, vdd):
    """D's 50 % crossings (s), rising then falling."""
    times = wave["time"]
    rise = crossing(times, wave["d"], vdd / 2, True, times[0], times[-1])
    fall = crossing(times, wave["d"], vdd / 2, False, rise, times[-1])
    return rise, fall


def edge_figures(times, s, s_b, vdd, rising, launch, stop):
    """Delay and 10-90 % edge (s) of S and S_B after D's edge at launch, and their skew.

    S follows D and S_B opposes it; each is searched from launch to stop.
    """
    result = {}
    arrivals = {}
    for phase, values, same in (("s", s, True), ("sb", s_b, False)):
        going_up = rising == same
        arrival = crossing(times, values, vdd / 2, going_up, launch, stop)
        low = crossing(times, values, 0.1 * vdd, going_up, launch, stop)
        high = crossing(times, values, 0.9 * vdd, going_up, launch, stop)
        arrivals[phase] = arrival
        result[f"delay_{phase}"] = arrival - launch
        result[f"edge_{phase}"] = high - low if going_up else low - high
    result["skew"] = abs(arrivals["s"] - arrivals["sb"])
    return result


def tree_figures(wave, vdd, tree):
    times = wave["time"]
    rise, fall = launches(wave, vdd)
    s, s_b = wave[f"{tree}_s"], wave[f"{tree}_sb"]
    return {"rise": edge_figures(times, s, s_b, vdd, True, rise, fall),
            "fall": edge_figures(times, s, s_b, vdd, False, fall, times[-1])}


def worst(figures):
    """Worst delay plus edge and worst skew (s) of one tree over both edges and phases."""
    delay_edge = max(figures[edge][f"delay_{phase}"] + figures[edge][f"edge_{phase}"]
                     for edge in EDGES for phase in PHASES)
    skew = max(figures[edge]["skew"] for edge in EDGES)
    return {"delay_edge": delay_edge, "skew": skew}


def meets(summary):
    return summary["delay_edge"] < DELAY_EDGE_LIMIT * 1e-9 and summary["skew"] < SKEW_LIMIT * 1e-9


def bench_figures(wave, vdd, trees=TREES):
    """Figures of each tree, its worst, and the worst over the trees."""
    result = {}
    for tree in trees:
        figures = tree_figures(wave, vdd, tree)
        figures["summary"] = worst(figures)
        result[tree] = figures
    result["summary"] = {key: max(result[tree]["summary"][key] for tree in trees) for key in ("delay_edge", "skew")}
    return result


# RUNS
def run_bench(corner, folder, dut=DUT, tree=TREE, scale=1.0):
    """Figures of the dec_bit netlist on the extracted load at one corner; ngspice runs in folder."""
    text, vdd, stop = write_run(folder, corner, check_dut(dut), check_tree(tree), scale)
    start = time.monotonic()
    try:
        run_ngspice(text, folder, "dec_bit")
    except DeckError as error:
        raise BenchError(str(error)) from None
    figures = bench_figures(read_wave(Path(folder) / WAVE_FILE, stop), vdd)
    figures["seconds"] = time.monotonic() - start
    return figures


# The study's own bench (ladder_study.decoder) at its pick, measured here,
# so that its figures can be held to doc/study/decoder.csv.
STUDY_SIZES = {key: (1.0 if key.endswith("_n") else 2.0) for key in decoder.STAGES}


def run_study_cell(corner, folder, tree=TREE, scale=1.0, sizes=STUDY_SIZES):
    """The study's schematic dec_bit on the extracted load, apart from the drawn cell's parasitics."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "study_dec_bit.spice"
    try:
        text = decoder.dec_bit_subckt(sizes)
    except decoder.DecoderError as error:
        raise BenchError(str(error)) from None
    netlist.write_text(text.replace(f".subckt dec_bit {decoder.PORTS}", ".subckt dec_bit " + " ".join(DUT_PORTS), 1))
    return run_bench(corner, folder, netlist, tree, scale)


def run_study(corner, folder, choice=CHOICE, sizes=STUDY_SIZES):
    """Figures of ladder_study.decoder's own bench, its Q and Q_B taken as both trees."""
    try:
        levels = read_choice(choice)
        spec, count = levels[decoder.LEVEL]
        choice_data = {"levels": [{"spec": leaf, "count": copies} for leaf, copies in levels]}
        wire = decoder.wiring_farad(choice_data)
        setup = decoder.corner_setup(corner)
        deck = decoder.bench_deck(sizes, spec, count, decoder.pair_count(decoder.LEVEL), wire, setup["vdd"],
                                  setup["header"])
    except (DeckError, decoder.DecoderError) as error:
        raise BenchError(str(error)) from None
    start = time.monotonic()
    try:
        run_ngspice(deck, folder, "decoder")
        wave = decoder.read_wave(Path(folder) / decoder.WAVE_FILE)
    except (DeckError, decoder.DecoderError) as error:
        raise BenchError(str(error)) from None
    if wave["time"][-1] < decoder.STOP * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{folder}: the study's transient ends at {wave['time'][-1]:g} s")
    wave["near_s"] = wave["far_s"] = wave["q"]
    wave["near_sb"] = wave["far_sb"] = wave["q_b"]
    figures = bench_figures(wave, setup["vdd"], trees=("far",))
    figures["seconds"] = time.monotonic() - start
    return figures


# COMMAND LINE
def dut_cases(entries):
    """Case name to checked netlist path, from CASE=PATH or PATH entries."""
    cases = {}
    for entry in entries:
        case, _, path = entry.rpartition("=")
        case = case or "extracted"
        if not re.fullmatch(r"[A-Za-z0-9_.]+", case) or case in ("study", "study_cell"):
            raise BenchError(f"case name '{case}' must be letters, digits, '.' and '_', and not study or study_cell")
        if case in cases:
            raise BenchError(f"case '{case}' is given twice")
        cases[case] = check_dut(path)
    return cases


RESULT_COLUMNS = (["case", "corner", "tree"]
                  + [f"{kind}_{phase}_{edge}_ns" for edge in EDGES for kind in ("delay", "edge") for phase in PHASES]
                  + ["skew_rise_ns", "skew_fall_ns", "worst_delay_edge_ns", "worst_skew_ns", "meets", "run_s"])


def result_rows(case, corner, figures):
    rows = []
    for tree in (name for name in TREES if name in figures):
        entry = figures[tree]
        row = [case, corner, tree]
        for edge in EDGES:
            row += [number(entry[edge][f"{kind}_{phase}"] * 1e9, 4) for kind in ("delay", "edge") for phase in PHASES]
        row += [number(entry[edge]["skew"] * 1e9, 4) for edge in EDGES]
        summary = entry["summary"]
        row += [number(summary["delay_edge"] * 1e9, 4), number(summary["skew"] * 1e9, 4),
                "yes" if meets(summary) else "no", f"{figures['seconds']:.0f}"]
        rows.append(row)
    return rows


def print_figures(case, corner, figures):
    for tree in (name for name in TREES if name in figures):
        entry = figures[tree]
        rise, fall, summary = entry["rise"], entry["fall"], entry["summary"]
        print(f"{case:<8} {corner:<8} {tree:<5}"
              f" delay S {rise['delay_s'] * 1e9:5.2f}/{fall['delay_s'] * 1e9:<5.2f}"
              f" S_B {rise['delay_sb'] * 1e9:5.2f}/{fall['delay_sb'] * 1e9:<5.2f}"
              f" edge S {rise['edge_s'] * 1e9:5.2f}/{fall['edge_s'] * 1e9:<5.2f}"
              f" S_B {rise['edge_sb'] * 1e9:5.2f}/{fall['edge_sb'] * 1e9:<5.2f}"
              f" skew {rise['skew'] * 1e9:4.2f}/{fall['skew'] * 1e9:<4.2f}"
              f" worst {summary['delay_edge'] * 1e9:5.2f} ns, skew {summary['skew'] * 1e9:4.2f} ns"
              f" {'meets' if meets(summary) else 'MISSES'}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.dec_bit_bench")
    parser.add_argument("--corner", action="append", help="a study corner (repeat; default ss_cold and ff_hot)")
    parser.add_argument("--dut", action="append",
                        help="dec_bit netlist as CASE=PATH or PATH (repeat; default: extracted=the extracted one)")
    parser.add_argument("--tree", default=str(TREE), help="tree16 netlist (default: the extracted one)")
    parser.add_argument("--wiring-scale", type=float, default=1.0, help="factor on the estimated wiring's capacitance")
    parser.add_argument("--study", action="store_true",
                        help="also measure the study's own decoder bench (case study), and the study's schematic"
                             " dec_bit on the extracted load (case study_cell)")
    parser.add_argument("--run-dir", default=str(RUN_DIR), help="folder of the runs, one folder each")
    parser.add_argument("--csv", help="result file (default: none)")
    options = parser.parse_args(arguments)
    names = list(dict.fromkeys(options.corner or CORNERS))
    base = Path(options.run_dir)

    try:
        duts = dut_cases(options.dut or [f"extracted={DUT}"])
        tree = check_tree(options.tree)
        for name in names:
            corner_lines(name)
        totals = wiring_totals()
        wiring_lines(options.wiring_scale)
    except BenchError as error:
        print(f"ladder_study.dec_bit_bench: {error}", file=sys.stderr)
        return 1
    cases = list(duts) + (["study_cell", "study"] if options.study else [])
    jobs = [(case, name) for case in cases for name in names]

    def run(case, name):
        folder = base / case / name
        if case == "study":
            return run_study(name, folder)
        if case == "study_cell":
            return run_study_cell(name, folder, tree, options.wiring_scale)
        return run_bench(name, folder, duts[case], tree, options.wiring_scale)

    start = time.monotonic()
    results, status = {}, 0
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = {job: pool.submit(run, *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except BenchError as error:
                print(f"ladder_study.dec_bit_bench: {job[0]} at {job[1]}: {error}", file=sys.stderr)
                status = 1
    seconds = time.monotonic() - start

    wiring_note = (f"select wiring per phase (estimate, x{options.wiring_scale:g}): {totals['um'][3]:.1f} um of metal 3"
                   f" and {totals['um'][4]:.1f} um of metal 4, {options.wiring_scale * totals['ground'] * 1e15:.2f} fF"
                   f" to ground and {options.wiring_scale * totals['couple'] * 1e15:.2f} fF to the other phase")
    described = ", ".join(f"{case} {shown(path)}" for case, path in duts.items())
    print(f"dec_bit {described}; trees {shown(tree)}; {wiring_note}; {len(results)} runs in {seconds:.0f} s under {base}")
    rows = []
    for (case, name) in jobs:
        if (case, name) in results:
            print_figures(case, name, results[(case, name)])
            rows += result_rows(case, name, results[(case, name)])
    if options.csv:
        notes = [f"dec_bit netlists: {described}; 16 copies of tree16 {shown(tree)} with S0 on Q and S0_B on Q_B",
                 f"near: slot {NEAR_SLOT}, beside the decoder's trunk; far: slot {FAR_SLOT}, across both columns"]
        if options.study:
            notes.append("study_cell: ladder_study.decoder's schematic dec_bit at its pick on the same load;"
                         " study: ladder_study.decoder's own bench at its pick, its Q and Q_B")
        notes += [wiring_note,
                  f"delay from D's 50 % to the select's 50 %, edge 10-90 %; limits: delay plus edge under"
                  f" {DELAY_EDGE_LIMIT:g} ns, skew between S0 and S0_B under {SKEW_LIMIT:g} ns",
                  f"ngspice {seconds:.0f} s, up to {MAX_RUNS} runs at once"]
        write_csv(options.csv, command_line("ladder_study.dec_bit_bench", arguments), notes, RESULT_COLUMNS, rows)
    # The study's cases are references, so only the netlists given decide the status.
    if status == 0 and not all(meets(results[job][tree]["summary"])
                               for job in jobs if job[0] in duts for tree in TREES):
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
