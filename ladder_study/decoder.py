import argparse
import concurrent.futures
import itertools
import math
import numbers
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from ladder_study import area, leaves, wells
from ladder_study.corners import CornerError, corner as corner_entry, header as model_header, read_printed
from ladder_study.treedeck import (DeckError, command_line, number, pair_count, read_choice, read_table,
                                   run_ngspice, write_csv)

LEVEL = 0                      # the level of the largest fan-out
LENGTH = 0.15
STAGES = ("in_n", "in_p", "mid_n", "mid_p", "pass_n", "pass_p", "out_n", "out_p")
PORTS = "d q q_b vdd vss"

# LIMITS (ns)
DELAY_EDGE_LIMIT = 10.0
SKEW_LIMIT = 1.0

# STIMULUS (ns)
EDGE = 1.0
RISE_AT = 2.0
HOLD = 25.0
FALL_AT = RISE_AT + EDGE + HOLD
STOP = FALL_AT + EDGE + HOLD
STEP_MAX = 0.05

COLUMNS = ["time", "v(d)", "v(q)", "v(q_b)", "idd"]
WAVE_FILE = "decoder.txt"

# SELECT WIRING
# Minimum met1 at the kit's Magic extraction figures (sky130A.tech), neighbours at minimum space taken as ground.
MET1_WIDTH = 0.14          # met1.1
MET1_SPACE = 0.14          # met1.2


class DecoderError(Exception):
    pass


# DEC_BIT
# Q and Q_B both come three stages after D, with an always-on pass gate on
# the Q path where the Q_B path has an inverter, so both output inverters
# see their input move at nearly the same time.  The pass gate is drawn at
# the inverter's widths so that its delay follows the inverter's over the
# corners, and no cross-coupled pair has to fight the large output stage.
def check_sizes(sizes):
    if not isinstance(sizes, dict) or set(sizes) != set(STAGES):
        raise DecoderError(f"stage widths must be a dict of exactly {', '.join(STAGES)}")
    for key in STAGES:
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DecoderError(f"stage width {key} must be a number of um, found {value!r}")
        if value < 0.42 - 1e-9:
            raise DecoderError(f"stage width {key} = {value:g} um is below the least drawn 0.42 um")
    return sizes


def total_width(sizes):
    """Drawn width of every device of the cell in um (two output inverters)."""
    check_sizes(sizes)
    return sum(sizes[key] for key in STAGES) + sizes["out_n"] + sizes["out_p"]


def _number(value):
    return f"{value:.6g}"


# The shared middle stripes (fewer) go to the drain and the outer ones to
# the source, as leaves.device counts them.
def fet_lines(name, drain, gate, source, body, model, width, length=LENGTH):
    parts = leaves.device(width, length)
    count = parts["nf"]
    drain_side, source_side = parts["y"], parts["a"]
    return [f"{name}_{index} {drain} {gate} {source} {body} {model} w={_number(parts['finger'])}"
            f" l={_number(length)} nf=1 ad={_number(drain_side['area'] / count)}"
            f" as={_number(source_side['area'] / count)} pd={_number(drain_side['perim'] / count)}"
            f" ps={_number(source_side['perim'] / count)}"
            for index in range(count)]


def inverter_lines(name, input_node, output_node, width_n, width_p):
    return (fet_lines(f"xn_{name}", output_node, input_node, "vss", "vss", leaves.NFET, width_n)
            + fet_lines(f"xp_{name}", output_node, input_node, "vdd", "vdd", leaves.PFET, width_p))


def dec_bit_subckt(sizes, name="dec_bit"):
    """.subckt text of one decoder bit with ports d q q_b vdd vss (Q follows D)."""
    check_sizes(sizes)
    if not name or not name.replace("_", "").isalnum():
        raise DecoderError(f"subckt name {name!r} must be letters, digits and _")
    lines = [f".subckt {name} {PORTS}"]

    # INPUT INVERTER
    lines += inverter_lines("in", "d", "db", sizes["in_n"], sizes["in_p"])

    # PHASE SPLITTER
    lines += fet_lines("xn_pass", "a", "vdd", "db", "vss", leaves.NFET, sizes["pass_n"])
    lines += fet_lines("xp_pass", "a", "vss", "db", "vdd", leaves.PFET, sizes["pass_p"])
    lines += inverter_lines("mid", "db", "b", sizes["mid_n"], sizes["mid_p"])

    # OUTPUT INVERTERS
    lines += inverter_lines("q", "a", "q", sizes["out_n"], sizes["out_p"])
    lines += inverter_lines("qb", "b", "q_b", sizes["out_n"], sizes["out_p"])
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# LOAD
def wiring_farad(choice_data):
    """Select wire of one level 0 pair on one phase, in farad.

    Each local tree's band carries the line across its 8 level 0 pairs, and
    a trunk one row pitch per local tree joins the 16 trees.
    """
    try:
        band = area.beside_row(choice_data)["band_um"]
    except (area.AreaError, KeyError, TypeError) as error:
        raise DecoderError(f"cannot size the local tree band: {error}") from None
    pairs_per_tree = pair_count(LEVEL) // area.LOCAL_TREES
    length = band / pairs_per_tree + area.ROW_HEIGHT / pairs_per_tree
    try:
        per_um = wells.metal_farad_per_um(1, MET1_WIDTH, MET1_SPACE)
    except (wells.WellError, CornerError) as error:
        raise DecoderError(str(error)) from None
    return length * per_um


def leaf_ports(text):
    first = text.lstrip().split("\n", 1)[0].split()
    if len(first) < 3 or first[0].lower() != ".subckt":
        raise DecoderError("leaf text does not begin with a .subckt line")
    return first[2:]


def load_lines(spec, count, pairs, wire_farad, leaf_name="mux2_l0"):
    """Leaves of the pairs on q (s) and q_b (s_b), every signal terminal and well at mid rail."""
    try:
        text = leaves.mux2_subckt(spec, leaf_name)
    except leaves.LeafError as error:
        raise DecoderError(f"level {LEVEL} leaf: {error}") from None
    wiring = {"s": "q", "s_b": "q_b", "vdd": "vdd_leaf", "vss": "0"}
    nodes = [wiring.get(port, "mid") for port in leaf_ports(text)]
    lines = text.rstrip("\n").split("\n")
    for pair in range(pairs):
        for copy in range(count):
            lines.append(f"xload{pair}_{copy} {' '.join(nodes)} {leaf_name}")

    # wiring lumped per phase, since its resistance is small beside the driver's
    lines.append(f"cwire_q q 0 {pairs * wire_farad!r}")
    lines.append(f"cwire_qb q_b 0 {pairs * wire_farad!r}")
    return lines


# BENCH DECK
def corner_setup(name):
    try:
        entry = corner_entry(name)
        header = model_header(entry)
    except CornerError as error:
        raise DecoderError(str(error)) from None
    return {"name": name, "vdd": float(entry["vdd"]), "temp": float(entry["temp"]), "header": header}


def bench_deck(sizes, spec, count, pairs, wire_farad, vdd, header):
    """Transient of one dec_bit on its select load for a D pulse, written to decoder.txt."""
    if not isinstance(pairs, int) or pairs < 1:
        raise DecoderError(f"pairs must be a whole number above 0, found {pairs!r}")
    if not isinstance(count, int) or count < 1:
        raise DecoderError(f"leaves per pair must be a whole number above 0, found {count!r}")
    if not (isinstance(wire_farad, numbers.Real) and math.isfinite(wire_farad) and wire_farad >= 0):
        raise DecoderError(f"wiring capacitance must be a number of farad, found {wire_farad!r}")
    lines = [f"Decoder bit on {pairs} pairs of {count} {spec['kind']} leaves, vdd {vdd:g} V"]
    lines += header
    lines += dec_bit_subckt(sizes).rstrip("\n").split("\n")
    lines += load_lines(spec, count, pairs, wire_farad)

    # SOURCES
    # The cell has its own supply so that the leaves' well currents stay out
    # of the measured current.
    lines += [f"vdec vdd 0 {vdd!r}", f"vleaf vdd_leaf 0 {vdd!r}", f"vmid mid 0 {vdd / 2!r}",
              f"vd d 0 dc 0 pulse(0 {vdd!r} {RISE_AT}n {EDGE}n {EDGE}n {HOLD}n {2 * STOP}n)",
              "xbit d q q_b vdd 0 dec_bit"]

    # TRANSIENT
    lines += [".options klu", ".control", "set num_threads=1",
              f"tran {STEP_MAX / 2:g}n {STOP:g}n 0 {STEP_MAX:g}n",
              "let idd = -i(vdec)", "set wr_vecnames", "set wr_singlescale",
              f"wrdata {WAVE_FILE} v(d) v(q) v(q_b) idd"]

    # STATIC CURRENT
    # Operating points rather than the end of the transient, whose slow
    # last microvolts of settling on the load still show as tens of nA.
    lines += ["op", "let static_low = -i(vdec)", "print static_low",
              f"alter vd dc = {vdd!r}", "op", "let static_high = -i(vdec)", "print static_high",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
class MeasureError(DecoderError):
    pass


def transient_columns(path, columns, error=MeasureError):
    """Columns of a wrdata transient as one array, time first and rising."""
    try:
        rows = read_table(path, columns)
    except DeckError as problem:
        raise error(str(problem)) from None
    if len(rows) < 3:
        raise error(f"{path}: {len(rows)} samples, too few for a transient")
    data = np.array(rows, dtype=float).T
    if np.any(np.diff(data[0]) <= 0):
        raise error(f"{path}: time does not increase")
    return data


def read_wave(path):
    """time, d, q, q_b, idd arrays (s, V, A) of a bench's wrdata file."""
    data = transient_columns(path, COLUMNS)
    return {"time": data[0], "d": data[1], "q": data[2], "q_b": data[3], "idd": data[4]}


def crossing(times, values, level, rising, start, stop=math.inf):
    """First time in [start, stop] at which values pass level going up (rising) or down."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (values - level)
    for index in np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]:
        before, after = above[index], above[index + 1]
        found = times[index] + (times[index + 1] - times[index]) * (-before) / (after - before)
        if found < start:
            continue
        if found > stop:
            break
        return float(found)
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g} V between {start:g} s and {min(stop, times[-1]):g} s")


def _part(times, values, level, above):
    """Per sample interval, the fraction (start, end) of it in which values are above (or below) level."""
    first, second = values[:-1] - level, values[1:] - level
    if not above:
        first, second = -first, -second
    low = np.zeros_like(first)
    high = np.ones_like(first)
    change = (first >= 0) != (second >= 0)
    point = np.where(change, first / np.where(change, first - second, 1.0), 0.0)
    rising = change & (second >= 0)
    falling = change & (first >= 0)
    low = np.where(rising, point, low)
    high = np.where(falling, point, high)
    empty = (first < 0) & (second < 0)
    high = np.where(empty, low, high)
    return low, high


def both_time(times, first, second, level, above, start, stop):
    """Time in [start, stop] during which both waveforms are above (or both below) level."""
    times = np.asarray(times, dtype=float)
    inside = (times >= start) & (times <= stop)
    chosen = np.nonzero(inside)[0]
    if len(chosen) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    span = slice(chosen[0], chosen[-1] + 1)
    times = times[span]
    first_low, first_high = _part(times, np.asarray(first, dtype=float)[span], level, above)
    second_low, second_high = _part(times, np.asarray(second, dtype=float)[span], level, above)
    overlap = np.clip(np.minimum(first_high, second_high) - np.maximum(first_low, second_low), 0.0, None)
    return float(np.sum(overlap * np.diff(times)))


def edge_figures(wave, vdd, rising, start, stop):
    """Delays, 10-90 % edges and overlap (s) of Q and Q_B after one edge of D."""
    times = wave["time"]
    middle = vdd / 2
    launch = crossing(times, wave["d"], middle, rising, start, stop)
    result = {}
    for output, same in (("q", True), ("q_b", False)):
        going_up = rising == same
        values = wave[output]
        arrival = crossing(times, values, middle, going_up, start, stop)
        low = crossing(times, values, 0.1 * vdd, going_up, start, stop)
        high = crossing(times, values, 0.9 * vdd, going_up, start, stop)
        result[f"delay_{output}"] = arrival - launch
        result[f"edge_{output}"] = abs(high - low)
    result["both_high"] = both_time(times, wave["q"], wave["q_b"], middle, True, start, stop)
    result["both_low"] = both_time(times, wave["q"], wave["q_b"], middle, False, start, stop)
    return result


def bench_figures(wave, vdd, fall_at=FALL_AT * 1e-9, stop=STOP * 1e-9):
    """Both edges' figures and the peak supply current (A)."""
    times = wave["time"]
    if times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the transient ends at {times[-1]:g} s, before {stop:g} s")
    return {"rise": edge_figures(wave, vdd, True, 0.0, fall_at),
            "fall": edge_figures(wave, vdd, False, fall_at, stop),
            "peak": float(np.max(wave["idd"]))}


def static_currents(output, where):
    """Supply current (A) with D low and with D high, as the deck prints them."""
    return {name: read_printed(output, name, where, MeasureError) for name in ("static_low", "static_high")}


def worst(figures):
    """Worst delay plus edge and worst skew (s) over both edges and both outputs."""
    delay_edge = max(figures[edge][f"delay_{output}"] + figures[edge][f"edge_{output}"]
                     for edge in ("rise", "fall") for output in ("q", "q_b"))
    skew = max(figures[edge][part] for edge in ("rise", "fall") for part in ("both_high", "both_low"))
    return {"delay_edge": delay_edge, "skew": skew}


def meets(summary):
    return summary["delay_edge"] < DELAY_EDGE_LIMIT * 1e-9 and summary["skew"] < SKEW_LIMIT * 1e-9


# ONE RUN
def run_bench(sizes, spec, count, pairs, wire_farad, setup, folder):
    """Figures of one dec_bit at one corner; ngspice runs in folder."""
    deck = bench_deck(sizes, spec, count, pairs, wire_farad, setup["vdd"], setup["header"])
    folder = Path(folder)
    start = time.monotonic()
    try:
        output = run_ngspice(deck, folder, "decoder")
    except DeckError as error:
        raise DecoderError(str(error)) from None
    seconds = time.monotonic() - start
    figures = bench_figures(read_wave(folder / WAVE_FILE), setup["vdd"])
    figures.update(static_currents(output, folder / "decoder.log"))
    figures["summary"] = worst(figures)
    figures["seconds"] = seconds
    return figures


# SEARCH GRID (um)
# Every width is a whole number of 2 um fingers or one narrower finger.  The
# front stages (input, matching inverter and pass gate) share one size.
OUT_N = (1.0, 2.0, 4.0, 6.0)
OUT_P = (2.0, 4.0, 6.0, 8.0, 12.0)
FRONT = ((1.0, 2.0), (2.0, 4.0))


def grid():
    """Candidate stage widths, least total width first."""
    candidates = []
    for out_n, out_p, (front_n, front_p) in itertools.product(OUT_N, OUT_P, FRONT):
        candidates.append({"in_n": front_n, "in_p": front_p, "mid_n": front_n, "mid_p": front_p,
                           "pass_n": front_n, "pass_p": front_p, "out_n": out_n, "out_p": out_p})
    return sorted(candidates, key=lambda sizes: (total_width(sizes), sizes["out_p"], sizes["out_n"]))


def size_name(sizes):
    return "_".join(f"{sizes[key]:g}" for key in STAGES)


def describe_sizes(sizes):
    return (f"input and front {sizes['in_n']:g}/{sizes['in_p']:g} um, output {sizes['out_n']:g}/"
            f"{sizes['out_p']:g} um (n/p), total {total_width(sizes):g} um")


SLOW_CORNER = "ss_cold"


def search(candidates, corner_names, evaluate, workers=2):
    """First candidate (least width) meeting the limits at every corner, and every result.

    evaluate(sizes, corner) returns figures or raises DecoderError.  The slow
    corner runs first for two candidates at once, and only a candidate that
    meets it runs the other corners.
    """
    ordered = sorted(corner_names, key=lambda name: name != SLOW_CORNER)
    first, rest = ordered[0], ordered[1:]
    results = {}

    def attempt(sizes, name):
        try:
            return evaluate(sizes, name)
        except DecoderError as error:
            return {"error": str(error)}

    def batch(jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [(sizes, name, pool.submit(attempt, sizes, name)) for sizes, name in jobs]
            for sizes, name, future in futures:
                results[(size_name(sizes), name)] = future.result()

    for index in range(0, len(candidates), workers):
        group = candidates[index:index + workers]
        batch([(sizes, first) for sizes in group])
        for sizes in group:
            if not passes(results[(size_name(sizes), first)]):
                continue
            batch([(sizes, name) for name in rest])
            if all(passes(results[(size_name(sizes), name)]) for name in rest):
                return sizes, results
    return None, results


def passes(figures):
    return "error" not in figures and meets(figures["summary"])


def score(figures):
    """How far past the limits a run is (1 at the limit), for picking the best of failures."""
    if "error" in figures:
        return math.inf
    summary = figures["summary"]
    return max(summary["delay_edge"] / (DELAY_EDGE_LIMIT * 1e-9), summary["skew"] / (SKEW_LIMIT * 1e-9))


# COMMAND LINE
RESULT_COLUMNS = ["sizes", "total_um", "corner", "pick", "delay_q_rise_ns", "delay_qb_rise_ns",
                  "edge_q_rise_ns", "edge_qb_rise_ns", "delay_q_fall_ns", "delay_qb_fall_ns",
                  "edge_q_fall_ns", "edge_qb_fall_ns", "both_high_rise_ns", "both_low_rise_ns",
                  "both_high_fall_ns", "both_low_fall_ns", "worst_delay_edge_ns", "worst_skew_ns",
                  "peak_ma", "static_high_na", "static_low_na", "run_s", "error"]


def result_row(sizes, name, figures, pick):
    row = [size_name(sizes), f"{total_width(sizes):g}", name, "yes" if pick else "no"]
    if "error" in figures:
        return row + [""] * (len(RESULT_COLUMNS) - len(row) - 1) + [figures["error"].replace(",", ";")[:200]]
    for edge in ("rise", "fall"):
        row += [number(figures[edge][key] * 1e9, 4) for key in ("delay_q", "delay_q_b", "edge_q", "edge_q_b")]
    for edge in ("rise", "fall"):
        row += [number(figures[edge][key] * 1e9, 4) for key in ("both_high", "both_low")]
    summary = figures["summary"]
    row += [number(summary["delay_edge"] * 1e9, 4), number(summary["skew"] * 1e9, 4),
            number(figures["peak"] * 1e3, 4), number(figures["static_high"] * 1e9, 4),
            number(figures["static_low"] * 1e9, 4), f"{figures['seconds']:.1f}", ""]
    return row


def print_table(sizes, names, results):
    print(f"{'corner':<9} {'dly Q r/f':>13} {'dly QB r/f':>13} {'edge Q r/f':>13} {'edge QB r/f':>13}"
          f" {'worst d+e':>9} {'skew':>6} {'peak mA':>8} {'static nA hi/lo':>19} {'run s':>6}")
    for name in names:
        figures = results.get((size_name(sizes), name))
        if figures is None:
            print(f"{name:<9} not run")
            continue
        if "error" in figures:
            print(f"{name:<9} failed: {figures['error'][:150]}")
            continue
        rise, fall, summary = figures["rise"], figures["fall"], figures["summary"]

        def pair(key):
            return f"{rise[key] * 1e9:6.3f}/{fall[key] * 1e9:<6.3f}"

        print(f"{name:<9} {pair('delay_q'):>13} {pair('delay_q_b'):>13} {pair('edge_q'):>13}"
              f" {pair('edge_q_b'):>13} {summary['delay_edge'] * 1e9:9.3f} {summary['skew'] * 1e9:6.3f}"
              f" {figures['peak'] * 1e3:8.2f} {figures['static_high'] * 1e9:9.3g}/{figures['static_low'] * 1e9:<9.3g}"
              f" {figures['seconds']:6.1f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.decoder")
    parser.add_argument("--choice", required=True, help="the study's choice document (JSON)")
    parser.add_argument("--corner", action="append", required=True, help="a study corner (repeat for more)")
    parser.add_argument("--csv", help="result file (default: none)")
    parser.add_argument("--run-dir", help="folder of the ngspice runs (default: a new temporary folder)")
    options = parser.parse_args(arguments)

    try:
        choice = read_choice(options.choice)
        spec, count = choice[LEVEL]
        choice_data = {"levels": [{"spec": leaf, "count": copies} for leaf, copies in choice]}
        wire = wiring_farad(choice_data)
        pairs = pair_count(LEVEL)
        setups = {name: corner_setup(name) for name in dict.fromkeys(options.corner)}
    except (DeckError, DecoderError) as error:
        print(f"ladder_study.decoder: {error}", file=sys.stderr)
        return 1
    folder = Path(options.run_dir or tempfile.mkdtemp(prefix="decoder."))

    def evaluate(sizes, name):
        return run_bench(sizes, spec, count, pairs, wire, setups[name], folder / size_name(sizes) / name)

    start = time.monotonic()
    pick, results = search(grid(), list(setups), evaluate)
    seconds = time.monotonic() - start
    shown = pick
    if pick is None:
        tried = {}
        for (name_sizes, _), figures in results.items():
            tried[name_sizes] = max(tried.get(name_sizes, 0.0), score(figures))
        best = min(tried, key=tried.get)
        shown = next(sizes for sizes in grid() if size_name(sizes) == best)
        missing = [name for name in setups if (best, name) not in results]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for name, future in [(name, pool.submit(evaluate, shown, name)) for name in missing]:
                try:
                    results[(best, name)] = future.result()
                except DecoderError as error:
                    results[(best, name)] = {"error": str(error)}

    wire_note = (f"select wiring {wire * 1e15:.3f} fF per pair and phase, {pairs} pairs of {count}"
                 f" {spec['kind']} {spec['wn']:g}/{spec['wp']:g} um leaves")
    verdict = "pick" if pick is not None else "no size meets the limits; best"
    print(f"{verdict}: {describe_sizes(shown)}")
    print(f"{wire_note}; {len(results)} runs in {seconds:.0f} s, in {folder}")
    print_table(shown, list(setups), results)

    if options.csv:
        notes = [f"choice {options.choice}, {wire_note}",
                 f"limits: delay plus 10-90 % edge under {DELAY_EDGE_LIMIT:g} ns, skew under {SKEW_LIMIT:g} ns",
                 f"{verdict}: {describe_sizes(shown)}",
                 f"sizes: {'_'.join(STAGES)} in um"]
        rows = []
        for sizes in grid():
            for name in setups:
                figures = results.get((size_name(sizes), name))
                if figures is not None:
                    rows.append(result_row(sizes, name, figures, sizes == shown))
        write_csv(options.csv, command_line("ladder_study.decoder", arguments), notes, RESULT_COLUMNS, rows)
    return 0 if pick is not None else 2


if __name__ == "__main__":
    sys.exit(main())
