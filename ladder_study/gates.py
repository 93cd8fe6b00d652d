import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ladder_study import area, corners, drawn, leaves
from ladder_eval.taps import PlacedError, field_number, read_bytes

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "study" / "tables"  # not committed, tens of MB
SUMMARY = ROOT / "doc" / "study" / "gates.csv"
EXTRACTED_TABLES = ROOT / "build" / "study" / "extracted"   # tables of the drawn pairs, kept apart
EXTRACTED_SUMMARY = ROOT / "build" / "study" / "gates_extracted.csv"
CODES = 256
LEVELS = 8
ISO_LEVELS = 5          # iso leaves are allowed on levels 0 to 4 only
RON_VOLTS = 1e-3
CAP_FREQUENCY = 1e6
CAP_MARGIN = 0.1        # caps are taken from 0.1 V to VDD - 0.1 V
CAP_STEP = 0.1
# ngspice puts gmin across every junction, and its default of 1e-12 S would
# add about 1 pA per volt to off currents of a few pA, so it is lowered.
GMIN = 1e-15
JOBS_MAX = 3
TIMEOUT = 900
SIDES = ("low", "high")
TERMINALS = ("a0", "a1", "y")


class GateError(PlacedError):
    pass


# CANDIDATE GRID
# Every device is written as 2 um fingers, so a wider leaf would only repeat
# the fingers of the 8/16 leaf, which the chooser can already put in parallel
# (a 16/32 leaf's deck held 4 GB in ngspice).
# The body-free study takes the tg, row and sorted leaves (--kind); iso, nw
# and bulk were the first study's.
def candidates():
    grid = []
    for wn, wp in ((1, 2), (2, 4), (4, 8), (8, 16)):
        for lp in (0.15, 0.18):
            grid.append({"kind": "row", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    # a sorted pair's off pfet at L 0.15 leaks 16 nA per um at ff, 125 C
    for wn, wp in ((2, 4), (4, 8), (8, 16)):
        for lp in (0.18, 0.25):
            grid.append({"kind": "sorted", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    for wn, wp in ((1, 2), (2, 4), (4, 8), (8, 16)):
        for lp in (0.15, 0.18, 0.25):
            grid.append({"kind": "tg", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    for wn, wp in ((1, 2), (2, 4), (4, 8), (8, 16), (16, 32)):
        for lp in (0.15, 0.18):
            grid.append({"kind": "iso", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    for wn, wp in ((2, 4), (4, 8), (8, 16)):
        for lp in (0.15, 0.18):
            grid.append({"kind": "nw", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    for wn, wp in ((4, 8), (8, 16), (16, 32)):
        for lp in (0.18, 0.25):
            grid.append({"kind": "bulk", "wn": wn, "wp": wp, "ln": 0.15, "lp": lp})
    return grid


def levels(spec):
    return {"iso": range(ISO_LEVELS), "row": area.LOCAL_LEVELS,
            "sorted": area.GLOBAL_LEVELS}.get(spec["kind"], range(LEVELS))


def instance(name, a0, a1, y, select, spec, wells):
    """One leaf; a row leaf's two wells go to the node wells."""
    tail = f" {wells} {wells}" if spec["kind"] == "row" else ""
    return f"{name} {a0} {a1} {y} {select} vdd 0{tail} leaf"


def centre_volts(index, lsb):
    """B-source expression of the centre tap of the row that holds tap index (area.centre_tap)."""
    units = area.ROW_UNITS
    return f"(min(floor(({index})/{units}), {CODES // units - 1})*{units} + {units // 2})*{lsb!r}"


def parse_spec(text):
    fields = text.split(",")
    if len(fields) != 5:
        raise ValueError(f"spec '{text}' is not KIND,WN,WP,LN,LP")
    try:
        numbers = [float(field) for field in fields[1:]]
    except ValueError:
        raise ValueError(f"spec '{text}' holds a width or length that is not a number") from None
    spec = {"kind": fields[0], "wn": numbers[0], "wp": numbers[1], "ln": numbers[2], "lp": numbers[3]}
    for key in ("wn", "wp"):
        if spec[key] == int(spec[key]):
            spec[key] = int(spec[key])
    leaves.check_spec(spec)
    return spec


def table_path(spec, corner, folder=TABLES):
    return Path(folder) / f"{leaves.spec_name(spec)}_{corner['name']}.json"


def cap_biases(vdd):
    count = int(round((vdd - 2 * CAP_MARGIN) / CAP_STEP)) + 1
    return np.linspace(CAP_MARGIN, vdd - CAP_MARGIN, count)


# NAMES OF THE WRITTEN VECTORS
def ron_names(spec=None):
    names = ["index", "i_a0", "i_a1", "i_y"]
    if spec is not None and spec["kind"] == "sorted":
        names += [f"i_sel_{level}_{side}_{copy}" for level in levels(spec) for side in SIDES for copy in (0, 1)]
    return names


def leak_terminals(spec):
    """Terminals whose current a leak entry keeps: a row leaf's wells (w) as well."""
    return TERMINALS + (("w",) if spec["kind"] == "row" else ())


def leak_names(spec):
    return ["index"] + [f"i_{terminal}_{level}_{side}" for level in levels(spec)
                        for side in SIDES for terminal in leak_terminals(spec)]


CAP_PAIRS = (("on", "off"), ("on1", "off1"))   # gate 0 on, then gate 1 on


def cap_names(vdd):
    return ["frequency"] + [f"c_{part}{suffix}_{point}" for point in range(len(cap_biases(vdd)))
                            for suffix in ("", "1") for part in ("a_on", "y", "a_off")]


# DECK
# Every leaf terminal is driven by its own source through a 0 V ammeter, so
# i(ammeter) is the current out of that source into the leaf.  One .dc sweep
# of the code index (0 to 256) drives every leaf, each input through a
# B-source in volts, and the upper input of a level is clamped so that it
# never passes VDD.  An extracted leaf (leaf, the text of its .subckt leaf)
# takes the place of the model leaf and changes nothing else.
def deck(spec, corner, leaf=None):
    vdd = corner["vdd"]
    lsb = corners.lsb(corner)
    lines = [f"Gate table of {leaves.spec_name(spec)} at {corner['name']}"]
    lines += corners.header(corner)
    lines += [f".option gmin={GMIN:g}", (leaf or leaves.mux2_subckt(spec, "leaf")).rstrip("\n")]
    lines += [f"vdd vdd 0 {vdd!r}", "vsw sw 0 0", "rsw sw 0 1meg"]

    def drive(node, terminal, name):
        lines.append(f"vm_{name} {node} {terminal} 0")

    # on-resistance, gate 0 on, a1 held with y so that gate 1 has nothing across;
    # a row leaf's wells sit at the centre tap of the signal's row
    lines.append(f"b_ron_a ron_a 0 v = v(sw)*{lsb!r}")
    lines.append(f"b_ron_y ron_y 0 v = v(sw)*{lsb!r} + {RON_VOLTS!r}")
    lines.append(f"b_ron_w ron_w 0 v = {centre_volts('v(sw)', lsb)}")
    drive("ron_a", "ron_a0", "ron_a0")
    drive("ron_y", "ron_a1", "ron_a1")
    drive("ron_y", "ron_y0", "ron_y")
    lines.append(instance("x_ron", "ron_a0", "ron_a1", "ron_y0", "0 vdd", spec, "ron_w"))

    # SORTED ON-RESISTANCE
    # A sorted pair's bodies sit on its inputs, so its on-resistance depends
    # on the sibling, 2^k LSB above (gate 0 on, side low) or below (gate 1
    # on, side high).  Two copies differ only in y (1 mV above the selected
    # input, then at it), and the difference of the selected input's current
    # leaves out the current of its own wells.
    if spec["kind"] == "sorted":
        for level in levels(spec):
            span = 2 ** level
            for side in SIDES:
                tag = f"{level}_{side}"
                other = (f"min(v(sw) + {span}, {CODES})" if side == "low" else f"max(v(sw) - {span}, 0)")
                lines.append(f"b_rs_{tag} rs_{tag} 0 v = v(sw)*{lsb!r}")
                lines.append(f"b_ro_{tag} ro_{tag} 0 v = {other}*{lsb!r}")
                lines.append(f"b_ry_{tag} ry_{tag} 0 v = v(sw)*{lsb!r} + {RON_VOLTS!r}")
                for copy in (0, 1):
                    sel, off = (f"r{copy}a0_{tag}", f"r{copy}a1_{tag}")
                    if side == "high":
                        sel, off = off, sel
                    drive(f"rs_{tag}", sel, f"sel_{tag}_{copy}")
                    drive(f"ro_{tag}", off, f"off_{tag}_{copy}")
                    drive(f"ry_{tag}" if copy == 0 else f"rs_{tag}", f"r{copy}y_{tag}", f"ry_{tag}_{copy}")
                    select = "0 vdd" if side == "low" else "vdd 0"
                    lines.append(instance(f"x_r{copy}_{tag}", f"r{copy}a0_{tag}", f"r{copy}a1_{tag}",
                                          f"r{copy}y_{tag}", select, spec, None))

    # leaks, inputs 2^k LSB apart, y with the selected input, a row leaf's
    # wells at the centre tap of the lower input's row
    for level in levels(spec):
        span = 2 ** level
        for side in SIDES:
            tag = f"{level}_{side}"
            lines.append(f"b_lo_{tag} lo_{tag} 0 v = min(v(sw), {CODES - span})*{lsb!r}")
            lines.append(f"b_hi_{tag} hi_{tag} 0 v = (min(v(sw), {CODES - span}) + {span})*{lsb!r}")
            drive(f"lo_{tag}", f"a0_{tag}", f"a0_{tag}")
            drive(f"hi_{tag}", f"a1_{tag}", f"a1_{tag}")
            drive(f"lo_{tag}" if side == "low" else f"hi_{tag}", f"y_{tag}", f"y_{tag}")
            if spec["kind"] == "row":
                lines.append(f"b_w_{tag} wc_{tag} 0 v = {centre_volts(f'min(v(sw), {CODES - span})', lsb)}")
                drive(f"wc_{tag}", f"w_{tag}", f"w_{tag}")
            select = "0 vdd" if side == "low" else "vdd 0"
            lines.append(instance(f"x_{tag}", f"a0_{tag}", f"a1_{tag}", f"y_{tag}", select, spec, f"w_{tag}"))

    # CAPACITANCE
    # Two pairs of leaves per bias, all terminals at the bias (a row leaf's
    # wells too, which hold no ac), gate 0 on in the first pair and gate 1 on
    # in the second.  In the first leaf of a pair the on input and y carry 1 V
    # of ac together, as they are one node through the on gate, and the
    # imaginary part of each one's current over omega (with the sign of the
    # source, whose terminal swings by -1 V) is the capacitance that it adds
    # to that node.  In the second only the off input carries ac.  A sorted
    # pair's wells make its inputs differ, so the table keeps the larger of
    # the two selections.
    for point, bias in enumerate(cap_biases(vdd)):
        lines.append(f"vcb_{point} cb_{point} 0 {bias:.6g}")
        for (on, off), select, ac_on, ac_off in ((CAP_PAIRS[0], "0 vdd", (1, 0, 1), (0, 1, 0)),
                                                 (CAP_PAIRS[1], "vdd 0", (0, 1, 1), (1, 0, 0))):
            for pair, ac in ((on, ac_on), (off, ac_off)):
                for terminal, value in zip(TERMINALS, ac):
                    lines.append(f"vc_{pair}_{terminal}_{point} cb_{point} c{pair}_{terminal}_{point} dc 0 ac {value}")
                lines.append(instance(f"x_c{pair}_{point}", f"c{pair}_a0_{point}", f"c{pair}_a1_{point}",
                                      f"c{pair}_y_{point}", select, spec, f"cb_{point}"))

    # Only the sources' currents are kept: a wide sorted leaf's deck held 4 GB with every node.
    sources = [line.split()[0] for line in lines if line.startswith(("vm_", "vc_"))]
    lines += [".save " + " ".join(f"i({name})" for name in sources[start:start + 40])
              for start in range(0, len(sources), 40)]

    # CONTROL
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set numdgt=9",
              "dc vsw 0 256 1"]
    lines += [f"let i_{terminal} = i(vm_ron_{terminal})" for terminal in TERMINALS]
    if spec["kind"] == "sorted":
        for level in levels(spec):
            for side in SIDES:
                lines += [f"let i_sel_{level}_{side}_{copy} = i(vm_sel_{level}_{side}_{copy})" for copy in (0, 1)]
    lines.append("wrdata ron.txt " + " ".join(ron_names(spec)[1:]))
    leak = []
    for level in levels(spec):
        for side in SIDES:
            for terminal in leak_terminals(spec):
                name = f"i_{terminal}_{level}_{side}"
                lines.append(f"let {name} = i(vm_{terminal}_{level}_{side})")
                leak.append(name)
    lines.append("wrdata leak.txt " + " ".join(leak))
    lines.append(f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    caps = []
    for point in range(len(cap_biases(vdd))):
        for suffix, on, off in (("", "a0", "a1"), ("1", "a1", "a0")):
            for part, source in (("a_on", f"vc_on{suffix}_{on}_{point}"), ("y", f"vc_on{suffix}_y_{point}"),
                                 ("a_off", f"vc_off{suffix}_{off}_{point}")):
                lines.append(f"let c_{part}{suffix}_{point} = -imag(i({source}))/(2*pi*{CAP_FREQUENCY:g})")
                caps.append(f"c_{part}{suffix}_{point}")
    lines.append("wrdata caps.txt " + " ".join(caps))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT
# A failed gmin or source stepping fails the table even where ngspice's last
# aid, the transient op, then finds a point.  At the cold corners the bulk
# leaf's wells float on femtoamps, and the point found that way is not the
# state that a 1 us step sees.
def check_log(text, path):
    for number, line in enumerate(text.splitlines(), 1):
        if re.search(r"\berror\b|\bnan\b|singular matrix|timestep too small|no convergence|"
                     r"gmin stepping failed|source stepping failed|aborted|fatal", line, re.I):
            raise GateError(path, number, f"ngspice reported '{line.strip()[:80]}'")


def read_wrdata(path, names, rows):
    """Columns of a wrdata file by name, checked for header, row count and finite numbers."""
    path = os.fspath(path)
    data = read_bytes(path, GateError)
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise GateError(path, 1, "file is not ASCII text") from None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise GateError(path, 1, "file is empty")

    header = lines[0].split()
    expected = [names[0] if names[0] != "index" else "v-sweep"] + list(names[1:])
    if header != expected:
        found = " ".join(header)[:60]
        raise GateError(path, 1, f"header must be '{' '.join(expected)[:60]}', found '{found}'")

    values = np.empty((rows, len(names)))
    for row, line in enumerate(lines[1:]):
        number = row + 2
        if row >= rows:
            raise GateError(path, number, f"more than {rows} data rows")
        fields = line.split()
        if len(fields) != len(names):
            raise GateError(path, number, f"expected {len(names)} fields, found {len(fields)}")
        for column, field in enumerate(fields):
            values[row, column] = field_number(path, number, field, names[column], GateError)
    if len(lines) - 1 < rows:
        raise GateError(path, len(lines), f"file ends after {len(lines) - 1} data rows, expected {rows}")
    return {name: values[:, column] for column, name in enumerate(names)}


def check_index(path, index):
    if not np.array_equal(index, np.arange(len(index), dtype=float)):
        bad = int(np.argmax(index != np.arange(len(index))))
        raise GateError(path, bad + 2, f"sweep index {index[bad]:g} on row {bad} (0 to {len(index) - 1} expected)")


# PICKING
def peak(volts, ohms, path="ron"):
    """Largest on-resistance and its voltage; it must lie inside the swept range."""
    volts = np.asarray(volts, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if volts.shape != ohms.shape or volts.ndim != 1 or len(volts) < 3:
        raise GateError(path, 1, f"need at least 3 points of volts and ohms, found {volts.shape} and {ohms.shape}")
    if not (np.all(np.isfinite(ohms)) and np.all(np.isfinite(volts))):
        raise GateError(path, 1, "on-resistance or voltage is not finite")
    if not np.all(ohms > 0):
        bad = int(np.argmin(ohms > 0))
        raise GateError(path, bad + 2, f"on-resistance {ohms[bad]:.6g} ohm at {volts[bad]:.6g} V is not positive")
    where = int(np.argmax(ohms))
    if where == 0 or where == len(ohms) - 1:
        raise GateError(path, where + 2, f"on-resistance peaks at the end of the sweep ({volts[where]:.6g} V), "
                        "so the peak may lie outside it")
    return float(ohms[where]), float(volts[where])


def worst(values, path="leak"):
    """Index of the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise GateError(path, 1, "no values to pick from")
    if not np.all(np.isfinite(values)):
        raise GateError(path, 1, "value is not finite")
    return int(np.argmax(np.abs(values)))


def worst_off(table, level):
    """Largest current into the off input of a level, with its side and voltage."""
    entry = table["leak"].get(str(level))
    if entry is None:
        return None
    found = []
    for side, off in (("low", "i_a1"), ("high", "i_a0")):
        currents = np.asarray(entry[side][off])
        index = worst(currents, f"leak {level} {side}")
        found.append((abs(currents[index]), currents[index], side, entry[side]["volts"][index]))
    best = found[0] if found[0][0] >= found[1][0] else found[1]
    return {"amps": float(best[1]), "side": best[2], "volts": float(best[3])}


# TABLE
# Currents, ohms and farads are kept to 6 significant digits, which is finer
# than the models hold and keeps each table near 150 kB.  Volts keep 10, so
# that they stay whole multiples of the LSB.
def rounded(values, digits=6):
    return [float(f"{value:.{digits}g}") for value in np.atleast_1d(values)]


def build_table(spec, corner, unit, folder):
    folder = Path(folder)
    vdd = corner["vdd"]
    lsb = corners.lsb(corner)

    ron = read_wrdata(folder / "ron.txt", ron_names(spec), CODES + 1)
    check_index(folder / "ron.txt", ron["index"])
    volts = np.array(rounded(ron["index"] * lsb, 10))

    def ohms_of(current):
        if not np.all(current > 0):
            bad = int(np.argmin(current > 0))
            raise GateError(folder / "ron.txt", bad + 2,
                            f"on gate carries {current[bad]:.6g} A, not a positive current")
        return np.array(rounded(RON_VOLTS / current))

    ohms = ohms_of(-ron["i_a0"])
    ron_levels = {}
    if spec["kind"] == "sorted":
        for level in levels(spec):
            ron_levels[str(level)] = {side: ohms_of(ron[f"i_sel_{level}_{side}_1"] - ron[f"i_sel_{level}_{side}_0"])
                                      .tolist() for side in SIDES}
        # the plain curve (both wells with the signal) gives way to the worst sibling
        ohms = np.max([ohms] + [np.array(entry[side]) for entry in ron_levels.values() for side in SIDES], axis=0)
    peak_ohms, peak_volts = peak(volts, ohms, folder / "ron.txt")

    names = leak_names(spec)
    leak_data = read_wrdata(folder / "leak.txt", names, CODES + 1)
    check_index(folder / "leak.txt", leak_data["index"])
    leak = {}
    for level in levels(spec):
        count = CODES + 1 - 2 ** level
        leak[str(level)] = {side: {"volts": rounded(np.arange(count) * lsb, 10),
                                   **{f"i_{terminal}": rounded(leak_data[f"i_{terminal}_{level}_{side}"][:count])
                                      for terminal in leak_terminals(spec)}}
                            for side in SIDES}

    names = cap_names(vdd)
    caps = read_wrdata(folder / "caps.txt", names, 1)
    cap = {}
    for part in ("a_on", "a_off", "y"):
        values = np.array([caps[f"c_{part}{suffix}_{point}"][0] for point in range(len(cap_biases(vdd)))
                           for suffix in ("", "1")])
        if not np.all(values > 0):
            raise GateError(folder / "caps.txt", 2, f"capacitance {part} is not positive at every bias")
        cap[part] = rounded(values.max())[0]

    table = {"spec": dict(spec), "corner": dict(corner), "unit_ohm": unit,
             "ron": {"volts": volts.tolist(), "ohms": ohms.tolist()},
             "peak_ron": {"ohms": peak_ohms, "volts": peak_volts},
             "leak": leak, "cap": cap}
    if ron_levels:
        table["ron_levels"] = ron_levels
    return table


def simulate(spec, corner, keep=None, netlist=None):
    """Run the gate deck of one spec and corner and return its table, of the extracted netlist if given."""
    unit = corners.unit_ohm(corner)
    leaf, extracted = drawn.leaf_subckt(netlist, spec, corner) if netlist is not None else (None, None)
    text = deck(spec, corner, leaf)
    with tempfile.TemporaryDirectory(prefix=f"gates.{leaves.spec_name(spec)}.{corner['name']}.") as folder:
        folder = Path(folder)
        (folder / "gates.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "-o", "gates.log", "gates.sp"], cwd=folder,
                                    capture_output=True, text=True, check=False, timeout=TIMEOUT)
        except FileNotFoundError:
            raise GateError("ngspice", 1, "ngspice is not on the path") from None
        log = (folder / "gates.log").read_text(errors="replace") if (folder / "gates.log").exists() else ""
        if keep is not None:
            target = Path(keep) / f"{leaves.spec_name(spec)}_{corner['name']}"
            target.mkdir(parents=True, exist_ok=True)
            for name in ("gates.sp", "gates.log", "ron.txt", "leak.txt", "caps.txt"):
                if (folder / name).exists():
                    (target / name).write_bytes((folder / name).read_bytes())
        if result.returncode != 0:
            raise GateError(folder / "gates.log", 1, f"ngspice exited with {result.returncode}: "
                            f"{(log + result.stderr).strip()[-300:]}")
        check_log(log + result.stderr, folder / "gates.log")
        table = build_table(spec, corner, unit, folder)
    if extracted is not None:
        table["extracted"] = extracted
    return table


def write_table(table, folder=TABLES):
    path = table_path(table["spec"], table["corner"], folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, separators=(",", ":")) + "\n")
    return path


# SUMMARY
def summary_row(table):
    spec, corner = table["spec"], table["corner"]
    row = {"kind": spec["kind"], "wn": spec["wn"], "wp": spec["wp"], "ln": spec["ln"], "lp": spec["lp"],
           "corner": corner["name"], "peak_ron_ohm": f"{table['peak_ron']['ohms']:.6g}",
           "peak_ron_volts": f"{table['peak_ron']['volts']:.4f}"}
    for level in range(LEVELS):
        found = worst_off(table, level)
        row[f"off_{level}_amps"] = "" if found is None else f"{found['amps']:.4g}"
    for part in ("a_on", "a_off", "y"):
        row[f"cap_{part}_farad"] = f"{table['cap'][part]:.4g}"
    return row


def write_summary(folder=TABLES, path=SUMMARY):
    order = {entry["name"]: number for number, entry in enumerate(corners.CORNERS)}
    kinds = {kind: number for number, kind in enumerate(leaves.KINDS)}
    rows = []
    for name in sorted(Path(folder).glob("*.json")):
        if name.name.startswith("wells_"):   # the local trees' well tables share the folder
            continue
        try:
            table = json.loads(name.read_text())
        except json.JSONDecodeError as error:
            raise GateError(name, error.lineno, f"not JSON ({error.msg})") from None
        rows.append(summary_row(table))
    rows.sort(key=lambda row: (kinds[row["kind"]], row["wn"], row["lp"], order[row["corner"]]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = ["kind", "wn", "wp", "ln", "lp", "corner", "peak_ron_ohm", "peak_ron_volts"]
    fields += [f"off_{level}_amps" for level in range(LEVELS)]
    fields += ["cap_a_on_farad", "cap_a_off_farad", "cap_y_farad"]
    with open(path, "w", newline="") as stream:
        stream.write(f"# python3 -m ladder_study.gates (summary of the tables in {shown(folder)})\n")
        writer = csv.DictWriter(stream, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return len(rows)


def shown(path):
    """A path as a summary names it, relative to the project if it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# COMMAND LINE
def outputs(options):
    """(tables, summary) of a run. An extracted leaf's never lie on the study's."""
    if options.netlist is None:
        return Path(options.tables or TABLES), Path(options.summary or SUMMARY)
    tables = Path(options.tables or EXTRACTED_TABLES)
    summary = Path(options.summary or EXTRACTED_SUMMARY)
    if tables.resolve() == TABLES.resolve() or summary.resolve() == SUMMARY.resolve():
        raise ValueError(f"an extracted leaf's tables and summary must not go to {shown(TABLES)} or {shown(SUMMARY)}")
    return tables, summary


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.gates")
    parser.add_argument("--corner", action="append", help="study corner (default all)")
    parser.add_argument("--spec", action="append", help="KIND,WN,WP,LN,LP (default the candidate grid)")
    parser.add_argument("--kind", action="append", help="only this kind of the candidate grid")
    parser.add_argument("--jobs", type=int, default=2, help=f"decks side by side (1 to {JOBS_MAX})")
    parser.add_argument("--tables", help=f"table folder (default {shown(TABLES)}, "
                        f"{shown(EXTRACTED_TABLES)} with --netlist)")
    parser.add_argument("--summary", help=f"summary file (default {shown(SUMMARY)}, "
                        f"{shown(EXTRACTED_SUMMARY)} with --netlist)")
    parser.add_argument("--keep", help="copy each run folder under this folder")
    parser.add_argument("--netlist", help="extracted pair to run in place of the model leaf of the one --spec")
    options = parser.parse_args(arguments)

    if not 1 <= options.jobs <= JOBS_MAX:
        print(f"gates: --jobs must be 1 to {JOBS_MAX}", file=sys.stderr)
        return 2
    try:
        chosen = [corners.corner(name) for name in options.corner or [entry["name"] for entry in corners.CORNERS]]
        specs = [parse_spec(text) for text in options.spec] if options.spec else candidates()
        if options.kind:
            specs = [spec for spec in specs if spec["kind"] in options.kind]
        corners.pdk_root()
        tables, summary = outputs(options)
        if options.netlist is not None:
            if len(options.spec or []) != 1 or options.kind:
                raise ValueError("--netlist takes exactly one --spec, the spec that the netlist stands for")
            drawn.check_netlist(options.netlist, drawn.read_netlist(options.netlist), specs[0])
    except (ValueError, corners.CornerError, leaves.LeafError, drawn.DrawnError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 2

    runs = [(spec, corner) for spec in specs for corner in chosen]
    start = time.monotonic()
    failed = 0

    def one(run):
        spec, corner = run
        began = time.monotonic()
        table = simulate(spec, corner, options.keep, options.netlist)
        return write_table(table, tables), table, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(one, run) for run in runs]
        for (spec, corner), future in zip(runs, futures):
            label = f"{leaves.spec_name(spec)} {corner['name']}"
            try:
                path, table, seconds = future.result()
            except (GateError, drawn.DrawnError, corners.CornerError, leaves.LeafError,
                    subprocess.TimeoutExpired) as error:
                failed += 1
                print(f"gates: {label}: {error}", file=sys.stderr)
                continue
            print(f"{label}: peak_ron = {table['peak_ron']['ohms']:.6g} ohm at "
                  f"{table['peak_ron']['volts']:.4f} V ({seconds:.1f} s) -> {path}", flush=True)

    try:
        count = write_summary(tables, summary)
    except GateError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    print(f"gates: {len(runs) - failed} of {len(runs)} runs in {time.monotonic() - start:.0f} s, "
          f"{count} rows in {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
