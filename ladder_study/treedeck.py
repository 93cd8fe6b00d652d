import argparse
import json
import math
import numbers
import os
import re
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# Corner and leaf code is reached only through these names.
from ladder_study import area
from ladder_study.corners import WELL_MODELS, CornerError, corner as corner_entry, header as model_header
from ladder_study.corners import unit_ohm as kit_unit_ohm
from ladder_study.leaves import LeafError, check_spec, mux2_subckt, well_line

LEVELS = 8
CODES = 256
WIRING_OHM = 8.30  # extracted wiring per unit on top of the kit unit
STAND_IN_SPEC = {"kind": "tg", "wn": 4, "wp": 8, "ln": 0.15, "lp": 0.15}


class DeckError(Exception):
    pass


# CHOICE
def stand_in_choice():
    return [(dict(STAND_IN_SPEC), 1) for _ in range(LEVELS)]


def parse_choice(data, where="choice"):
    """Eight (spec, count) pairs, level 0 first, from the study's choice document."""
    levels = data.get("levels") if isinstance(data, dict) else None
    if not isinstance(levels, list) or len(levels) != LEVELS:
        raise DeckError(f"{where}: 'levels' must be a list of {LEVELS} entries, level 0 first")
    choice = []
    for level, entry in enumerate(levels):
        if not isinstance(entry, dict) or "spec" not in entry or "count" not in entry:
            raise DeckError(f"{where}: level {level} needs 'spec' and 'count'")
        count = entry["count"]
        if not isinstance(count, numbers.Integral) or isinstance(count, bool) or count < 1:
            raise DeckError(f"{where}: level {level} count must be a whole number of leaves, found {count!r}")
        try:
            spec = check_spec(dict(entry["spec"]))
        except (LeafError, TypeError, ValueError) as error:
            raise DeckError(f"{where}: level {level}: {error}") from None
        choice.append((spec, int(count)))
    return choice


def read_choice(path):
    path = os.fspath(path)
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}: not JSON ({error})") from None
    return parse_choice(data, path)


def describe_choice(choice):
    return "; ".join(f"L{level} {spec['kind']} {spec['wn']:g}/{spec['wp']:g} um"
                     f" L {spec['ln']:g}/{spec['lp']:g} x{count}"
                     for level, (spec, count) in enumerate(choice))


# CORNER
def corner_setup(name):
    """vdd, unit resistance with wiring and the model lines of a study corner."""
    try:
        entry = corner_entry(name)
        unit = kit_unit_ohm(entry) + WIRING_OHM
        header = model_header(entry)
    except CornerError as error:
        raise DeckError(str(error)) from None
    return {"name": name, "vdd": float(entry["vdd"]), "unit_ohm": unit, "header": header}


# TREE TOPOLOGY
# Pair (k, i) of level k covers taps i * 2^(k+1) up to (i + 1) * 2^(k+1) - 1.
def tap_node(tap):
    return f"t{tap}"


def pair_count(level):
    return CODES >> (level + 1)


def output_node(level, index):
    return "out" if level == LEVELS - 1 else f"n{level}_{index}"


def input_nodes(level, index):
    if level == 0:
        return tap_node(2 * index), tap_node(2 * index + 1)
    return output_node(level - 1, 2 * index), output_node(level - 1, 2 * index + 1)


def path_pairs(code):
    """(level, index, side) of the pairs that pass tap code to OUT, level 0 first."""
    check_code(code)
    return [(level, code >> (level + 1), (code >> level) & 1) for level in range(LEVELS)]


def check_code(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < CODES:
        raise DeckError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")


def select_volts(code, vdd):
    """(s, s_b) volts of every level for a code, level 0 first."""
    check_code(code)
    return [(vdd, 0.0) if (code >> level) & 1 else (0.0, vdd) for level in range(LEVELS)]


# NETLIST PARTS
def leaf_name(level):
    return f"mux2_l{level}"


def leaf_definitions(choice, leaf=mux2_subckt):
    lines = []
    for level, (spec, _) in enumerate(choice):
        try:
            lines.append(leaf(spec, leaf_name(level)).rstrip("\n"))
        except LeafError as error:
            raise DeckError(f"level {level}: {error}") from None
    return lines


def string_lines(unit_ohm, vdd):
    if not (isinstance(unit_ohm, numbers.Real) and math.isfinite(unit_ohm) and unit_ohm > 0):
        raise DeckError(f"unit resistance must be positive, found {unit_ohm!r}")
    lines = [f"vrefl {tap_node(0)} 0 0", f"vrefh {tap_node(CODES)} 0 {vdd!r}"]
    lines += [f"r{unit} {tap_node(unit + 1)} {tap_node(unit)} {unit_ohm!r}" for unit in range(CODES)]
    return lines


def supply_lines(vdd):
    return [f"vdd vdd 0 {vdd!r}"]


def pair_lines(level, index, count, a0, a1, y, wells=None):
    tail = f" {wells} {wells}" if wells else ""
    return [f"x{level}_{index}_{copy} {a0} {a1} {y} s{level} sb{level} vdd 0{tail} {leaf_name(level)}"
            for copy in range(count)]


def local_row(level, index):
    """Row (local tree) that pair (level, index) of levels 0 to 3 belongs to."""
    return (index << (level + 1)) // area.ROW_UNITS


def centre_node(row):
    return tap_node(area.centre_tap(area.ROW_UNITS * row))


def wells_node(choice, level, index):
    """The node that a row leaf's wells go to, the centre tap of its row, or None."""
    return centre_node(local_row(level, index)) if choice[level][0]["kind"] == "row" else None


def whole_tree(choice):
    lines = []
    for level, (_, count) in enumerate(choice):
        for index in range(pair_count(level)):
            lines += pair_lines(level, index, count, *input_nodes(level, index), output_node(level, index),
                                wells_node(choice, level, index))
    return lines


# WELLS AND WIRING
# A local tree of row leaves has one p-well (to the deep n-well at vdd) and
# one n-well (to the substrate), both on its centre tap, as drawn by the
# area model.  Every inner tap carries the estimated wiring capacitance.
def load_lines(choice, rows=range(area.LOCAL_TREES), wiring=None):
    choice_levels = [{"spec": spec, "count": count} for spec, count in choice]
    lines = []
    found = area.local_wells(choice_levels)
    if found is not None:
        pwell = area.well_junction(found["pwell"])
        nwell = area.well_junction(found["nwell"])
        for row in rows:
            centre = centre_node(row)
            lines.append(well_line(f"dpw{row}", centre, "vdd", WELL_MODELS["pw2dn"], *pwell))
            lines.append(well_line(f"dnw{row}", "0", centre, WELL_MODELS["ps2nw"], *nwell))
    if wiring:
        lines += [f"cw{tap} {tap_node(tap)} 0 {wiring!r}" for tap in range(1, CODES)]
    return lines


def check_choice(choice):
    if len(choice) != LEVELS:
        raise DeckError(f"a choice holds {LEVELS} levels, found {len(choice)}")


# WHOLE-TREE DECK
def tree_deck(choice, vdd, unit_ohm, header, codes, leaf=mux2_subckt):
    """Operating points of the whole tree on the string, one per code, written to tree_dc.txt."""
    check_choice(choice)
    if not codes:
        raise DeckError("no codes to run")
    for code in codes:
        check_code(code)
    first = select_volts(codes[0], vdd)

    lines = [f"Whole tree of 255 pairs on the 256-unit string, codes {','.join(map(str, codes))}"]
    lines += header
    lines += leaf_definitions(choice, leaf)
    lines += supply_lines(vdd)
    lines += string_lines(unit_ohm, vdd)
    for level, (select, select_b) in enumerate(first):
        lines += [f"vs{level} s{level} 0 {select!r}", f"vsb{level} sb{level} 0 {select_b!r}"]
    lines += whole_tree(choice)
    lines += load_lines(choice)

    # OPERATING POINTS
    lines += [".options klu", ".control", "set num_threads=1", "option reltol=1e-6"]
    for run, code in enumerate(codes):
        for level, (select, select_b) in enumerate(select_volts(code, vdd)):
            lines += [f"alter vs{level} dc = {select!r}", f"alter vsb{level} dc = {select_b!r}"]
        lines += ["op", f"set point{run} = $curplot"]

    # WRITE
    lines += ["setplot new", f"let code = vector({len(codes)})", "setscale code",
              f"let out = vector({len(codes)})", f"let tap = vector({len(codes)})"]
    for run, code in enumerate(codes):
        lines += [f"let code[{run}] = {code}", f"let out[{run}] = {{$point{run}}}.v(out)",
                  f"let tap[{run}] = {{$point{run}}}.v({tap_node(code)})"]
    lines += ["set wr_vecnames", "set wr_singlescale", "wrdata tree_dc.txt out tap", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE
def run_ngspice(deck, folder, name):
    """Run one deck in batch mode in its own folder and return its output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the path") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    check_output(output, result.returncode, folder / f"{name}.log")
    return output


def check_output(output, returncode, where):
    if returncode != 0:
        raise DeckError(f"{where}: ngspice exited with {returncode}")
    for pattern in (r"^\s*error\b", r"no convergence", r"timestep too small", r"singular matrix",
                    r"unknown subckt", r"could not find", r"fatal"):
        found = re.search(pattern, output, re.M | re.I)
        if found:
            line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
            raise DeckError(f"{where}: ngspice reports '{line.strip()[:120]}'")


def read_table(path, columns):
    """Rows of a wrdata file whose header is exactly columns, as a list of float lists."""
    path = os.fspath(path)
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DeckError(f"{path}: file is not ASCII text") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise DeckError(f"{path}:1: header must be '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DeckError(f"{path}:{number}: expected {len(columns)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DeckError(f"{path}:{number}: field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DeckError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return rows


def tree_results(path, codes, vdd):
    """Per code: OUT and the loaded tap against the ideal tap of the unloaded string, in LSB."""
    rows = read_table(path, ["code", "out", "tap"])
    if [row[0] for row in rows] != [float(code) for code in codes]:
        raise DeckError(f"{path}: codes {[row[0] for row in rows]} differ from the codes run {codes}")
    lsb = vdd / CODES
    results = []
    for (code, out, tap), wanted in zip(rows, codes):
        ideal = wanted * lsb
        results.append({"code": wanted, "out_volts": out, "tap_volts": tap,
                        "out_lsb": (out - ideal) / lsb, "tap_lsb": (tap - ideal) / lsb,
                        "path_lsb": (out - tap) / lsb})
    return results


# RESULT FILE
def command_line(program, arguments):
    return "python3 -m " + " ".join([program] + [shlex.quote(str(argument)) for argument in arguments])


def write_csv(path, command, notes, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {command}"] + [f"# {note}" for note in notes] + [",".join(columns)]
    lines += [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SPICE NUMBERS
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


def spice_number(text, units=False):
    """Value of a SPICE number with its scale suffix; with units, letters may follow it as SPICE allows."""
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?" + ("[a-z]*" if units else "")
    found = re.fullmatch(pattern, text.strip().lower())
    if found is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


# COMMAND LINE
def choice_arguments(parser):
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--choice", help="the study's choice document (JSON)")
    group.add_argument("--stand-in", action="store_true",
                       help="every level a 4/8 um tg leaf at L 0.15, one leaf each")


def load(arguments):
    if arguments.stand_in:
        return stand_in_choice(), "stand-in choice, " + describe_choice(stand_in_choice())
    choice = read_choice(arguments.choice)
    return choice, f"choice {arguments.choice}, " + describe_choice(choice)


def parse_codes(text):
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError:
        raise DeckError(f"codes '{text}' must be whole numbers separated by commas") from None
    for code in codes:
        check_code(code)
    return codes


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.treedeck")
    choice_arguments(parser)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--codes", default="63,127,191,223")
    parser.add_argument("--csv", help="result file (default: none)")
    parser.add_argument("--run-dir", help="folder of the ngspice run (default: a new temporary folder)")
    options = parser.parse_args(arguments)

    try:
        choice, choice_note = load(options)
        codes = parse_codes(options.codes)
        setup = corner_setup(options.corner)
        folder = Path(options.run_dir or tempfile.mkdtemp(prefix=f"treedeck_{options.corner}."))
        deck = tree_deck(choice, setup["vdd"], setup["unit_ohm"], setup["header"], codes)
        start = time.monotonic()
        run_ngspice(deck, folder, "tree_dc")
        seconds = time.monotonic() - start
        results = tree_results(folder / "tree_dc.txt", codes, setup["vdd"])
    except DeckError as error:
        print(f"ladder_study.treedeck: {error}", file=sys.stderr)
        return 1

    print(f"corner {setup['name']}: vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.2f} ohm with wiring,"
          f" run {seconds:.0f} s in {folder}")
    print(choice_note)
    print(f"{'code':>5} {'out - ideal':>12} {'tap - ideal':>12} {'out - tap':>10}  (LSB)")
    for entry in results:
        print(f"{entry['code']:>5} {entry['out_lsb']:>12.4f} {entry['tap_lsb']:>12.4f} {entry['path_lsb']:>10.4f}")

    if options.csv:
        notes = [choice_note,
                 f"corner {setup['name']}, vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.3f} ohm"
                 f" (kit unit plus {WIRING_OHM} ohm wiring), whole tree of 255 pairs, ngspice {seconds:.0f} s",
                 "errors in LSB of vdd/256 against the ideal tap of the unloaded string"]
        rows = [[str(entry["code"]), number(entry["out_volts"], 9), number(entry["tap_volts"], 9),
                 number(entry["out_lsb"]), number(entry["tap_lsb"]), number(entry["path_lsb"])]
                for entry in results]
        write_csv(options.csv, command_line("ladder_study.treedeck", arguments), notes,
                  ["code", "out_volts", "tap_volts", "out_error_lsb", "tap_error_lsb", "out_minus_tap_lsb"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
