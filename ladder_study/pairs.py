import argparse
import csv
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from ladder_study import area, corners, drawn, gates, leaves

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "gates" / "study"
EXTRACTED = ROOT / "build" / "gates" / "extracted"
CSV = ROOT / "doc" / "study" / "sorted_extracted.csv"
RUNS = ROOT / "build" / "gates" / "runs" / "extracted"
SCHEMATIC = ROOT / "leaf" / "leaf.spice"
CHOICE = ROOT / "doc" / "study" / "choice.json"
CORNERS = ("ss_cold", "ff_hot")
LIMIT = 1.2                # an extracted figure more than 20 % above the study's is a finding
FIELDS = ["spec", "corner", "figure", "study", "extracted", "ratio", "finding"]


class PairError(gates.GateError):
    pass


def used_levels(spec, choice):
    """Levels of the global tree that the choice builds from spec."""
    found = [level for level, entry in enumerate(choice["levels"])
             if level in area.GLOBAL_LEVELS and leaves.spec_name(entry["spec"]) == leaves.spec_name(spec)]
    if not found:
        raise PairError(CHOICE, 1, f"the choice uses {leaves.spec_name(spec)} on no level of the global tree")
    return found


def read_choice(path=CHOICE):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise PairError(path, 1, f"cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PairError(path, error.lineno, f"not JSON ({error.msg})") from None


def read_table(folder, spec, corner, extracted):
    path = gates.table_path(spec, corner, folder)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise PairError(path, 1, f"cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PairError(path, error.lineno, f"not JSON ({error.msg})") from None
    if ("extracted" in table) != extracted:
        raise PairError(path, 1, "is a table of the " + ("model" if extracted else "extracted") + " leaf")
    return table


# FIGURES
def figures(table, levels):
    """Named figures of one table: peak ohms per used level and side, worst off amps per used level, farads."""
    volts = table["ron"]["volts"]
    found = {}
    for level in levels:
        for side in gates.SIDES:
            ohms, _ = gates.peak(volts, table["ron_levels"][str(level)][side], f"ron level {level} {side}")
            found[f"ron_{level}_{side}_ohm"] = ohms
    for level in levels:
        off = gates.worst_off(table, level)
        if off is None:
            raise PairError("table", 1, f"no leak entry for level {level}")
        found[f"off_{level}_amps"] = abs(off["amps"])
    for part in ("a_on", "y", "a_off"):
        found[f"cap_{part}_farad"] = table["cap"][part]
    return found


def is_finding(study, extracted):
    return extracted > LIMIT * study


def compare(study, extracted):
    """Rows of figure, study, extracted, ratio and finding for two figure sets of the same names."""
    if list(study) != list(extracted):
        raise PairError("figures", 1, "the study's and the extracted figures differ in name")
    rows = []
    for name, value in study.items():
        if not value > 0:
            raise PairError("figures", 1, f"study figure {name} = {value:g} is not positive")
        rows.append({"figure": name, "study": value, "extracted": extracted[name],
                     "ratio": extracted[name] / value, "finding": is_finding(value, extracted[name])})
    return rows


def comparison(study_folder=STUDY, extracted_folder=EXTRACTED, corner_names=CORNERS, choice=None):
    choice = read_choice() if choice is None else choice
    rows = []
    for name in drawn.DRAWN:
        spec = gates.parse_spec(name.replace("_", ","))
        levels = used_levels(spec, choice)
        for corner_name in corner_names:
            corner = corners.corner(corner_name)
            study = figures(read_table(study_folder, spec, corner, False), levels)
            extracted = figures(read_table(extracted_folder, spec, corner, True), levels)
            rows += [{"spec": name, "corner": corner_name, **row} for row in compare(study, extracted)]
    return rows


def write_csv(rows, path, study_folder, extracted_folder):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# python3 -m ladder_study.pairs (tables in {gates.shown(study_folder)} "
                     f"and {gates.shown(extracted_folder)})\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "study": f"{row['study']:.6g}", "extracted": f"{row['extracted']:.6g}",
                             "ratio": f"{row['ratio']:.4f}", "finding": "yes" if row["finding"] else ""})


# SECOND CALCULATION
# One figure of each kind of the extracted 4/8 um, L 0.18 pair is worked
# out again without the gate deck: the on-resistance from single kit
# devices and Magic's resistors solved by hand, the off current from the
# off gate's devices alone, and the capacitance of Y from the schematic
# leaf's own plus the extracted capacitors on Y.
CHECK_SPEC = "sorted,4,8,0.15,0.18"
CHECKS = {"ron": ("ff_hot", 4, "low", 0.05), "off": ("ff_hot", 5, None, 0.1), "cap_y": ("ss_cold", None, None, 0.05)}
GATE_NETS = {0: {leaves.NFET: "S_B", leaves.PFET: "S"}, 1: {leaves.NFET: "S", leaves.PFET: "S_B"}}


def run_deck(corner, title, lines, prints, analysis="op"):
    deck = [title, *corners.header(corner), f".option gmin={gates.GMIN:g}", *lines,
            ".control", "set num_threads=1", "set numdgt=9", analysis, *[f"print {name}" for name in prints],
            ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="pairs.") as folder:
        try:
            result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True,
                                    text=True, check=False, cwd=folder, timeout=300)
        except FileNotFoundError:
            raise PairError("ngspice", 1, "ngspice is not on the path") from None
    if result.returncode != 0:
        raise PairError(title, 1, f"ngspice exited with {result.returncode}: {(result.stdout + result.stderr)[-300:]}")
    gates.check_log(result.stdout + result.stderr, title)
    return {name: corners.read_printed(result.stdout, re.escape(name), title) for name in prints}


def gate_fingers(netlist, gate):
    """Devices of one gate of an extracted pair, by the net on their poly."""
    return [device for device in netlist["devices"]
            if drawn.net_of(device["nodes"][1]) == GATE_NETS[gate][device["model"]]]


def finger_line(name, device, drain, gate, source, body):
    keys = " ".join(f"{key}={device[key]:g}" for key in drawn.FET_KEYS if key in device)
    return f"{name} {drain} {gate} {source} {body} {device['model']} {keys}"


def network_ohms(resistors, fingers, start, end):
    """Resistance from node start to node end of resistors and finger conductances (node, node, siemens)."""
    branches = [(a, b, 1 / ohms) for a, b, ohms in resistors] + list(fingers)
    nodes = sorted({node for a, b, _ in branches for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, siemens in branches:
        i, j = index[a], index[b]
        matrix[i, i] += siemens
        matrix[j, j] += siemens
        matrix[i, j] -= siemens
        matrix[j, i] -= siemens
    free = [index[node] for node in nodes if node not in (start, end)]
    volts = np.zeros(len(nodes))
    volts[index[start]] = 1.0
    try:
        volts[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, [index[start]])][:, 0])
    except np.linalg.LinAlgError:
        raise PairError("network", 1, f"nodes between {start} and {end} do not form one connected network") from None
    return 1.0 / (matrix[index[start]] @ volts)


def ron_check(netlist, table, corner, level, side):
    lsb = corners.lsb(corner)
    volts = table["ron"]["volts"]
    ohms, at = gates.peak(volts, table["ron_levels"][str(level)][side], f"ron level {level} {side}")
    code = int(round(at / lsb))
    other = (min(code + 2 ** level, gates.CODES) if side == "low" else max(code - 2 ** level, 0)) * lsb
    gate, selected = (0, "A0") if side == "low" else (1, "A1")
    body = {"A0": at, "A1": other} if side == "low" else {"A0": other, "A1": at}
    lines = [f"vdd vdd 0 {corner['vdd']!r}", f"vbn bn 0 {body['A0']!r}", f"vbp bp 0 {body['A1']!r}"]
    prints = []
    fingers = []
    for number, device in enumerate(gate_fingers(netlist, gate)):
        ends = [device["nodes"][0], device["nodes"][2]]
        if sorted(drawn.net_of(node) for node in ends) != sorted([selected, "Y"]):
            raise PairError("netlist", 1, f"{device['name']} does not join {selected} and Y")
        a, y = ends if drawn.net_of(ends[0]) == selected else ends[::-1]
        nfet = device["model"] == leaves.NFET
        lines += [f"va{number} a{number} 0 {at!r}", f"vy{number} y{number} 0 {at + gates.RON_VOLTS!r}",
                  finger_line(f"x{number}", device, f"a{number}", "vdd" if nfet else "0", f"y{number}",
                              "bn" if nfet else "bp")]
        prints.append(f"i(va{number})")
        fingers.append((a, y))
    values = run_deck(corner, "Fingers of the on gate", lines, prints)
    siemens = [values[name] / gates.RON_VOLTS for name in prints]
    if min(siemens) <= 0:
        raise PairError("fingers", 1, "a finger of the on gate carries no current from y to its input")
    wiring = [resistor for resistor in netlist["resistors"]
              if {drawn.net_of(resistor[0]), drawn.net_of(resistor[1])} <= {selected, "Y"}]
    solved = network_ohms(wiring, [(a, y, g) for (a, y), g in zip(fingers, siemens)], selected, "Y")
    return {"figure": f"ron_{level}_{side}_ohm", "corner": corner["name"], "at": f"{at:.4f} V",
            "table": ohms, "second": solved, "devices_ohm": 1 / sum(siemens)}


def leak_check(netlist, table, corner, level):
    off = gates.worst_off(table, level)
    low, high = off["volts"], off["volts"] + 2 ** level * corners.lsb(corner)
    gate, input_net, input_volts = (1, "A1", high) if off["side"] == "low" else (0, "A0", low)
    y_volts = low if off["side"] == "low" else high
    lines = [f"vdd vdd 0 {corner['vdd']!r}", f"voff off 0 {input_volts!r}", f"vy y 0 {y_volts!r}",
             f"vbn bn 0 {low!r}", f"vbp bp 0 {high!r}"]
    for number, device in enumerate(gate_fingers(netlist, gate)):
        nfet = device["model"] == leaves.NFET
        nodes = ["off" if drawn.net_of(node) == input_net else "y" for node in (device["nodes"][0], device["nodes"][2])]
        lines.append(finger_line(f"x{number}", device, nodes[0], "0" if nfet else "vdd", nodes[1], "bn" if nfet else "bp"))
    values = run_deck(corner, "Fingers of the off gate", lines, ["i(voff)"])
    return {"figure": f"off_{level}_amps", "corner": corner["name"], "at": f"{off['side']} side, {low:.4f} V",
            "table": off["amps"], "second": -values["i(voff)"]}


def schematic_subckt(leaf, path=SCHEMATIC):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt {leaf} .*?^\.ends {leaf}$", text, re.S | re.M)
    if found is None:
        raise PairError(path, 1, f"no .subckt {leaf}")
    return found[0]


def cap_check(netlist, spec, corner, runs=RUNS):
    path = Path(runs) / f"{leaves.spec_name(spec)}_{corner['name']}" / "caps.txt"
    names = gates.cap_names(corner["vdd"])
    caps = gates.read_wrdata(path, names, 1)
    points = [(caps[f"c_y{suffix}_{point}"][0], point, suffix)
              for point in range(len(gates.cap_biases(corner["vdd"]))) for suffix in ("", "1")]
    farads, point, suffix = max(points)
    bias = gates.cap_biases(corner["vdd"])[point]
    on = "A0" if suffix == "" else "A1"
    select = "0 vdd" if suffix == "" else "vdd 0"
    ac = {"a0": 1 if on == "A0" else 0, "a1": 1 if on == "A1" else 0, "y": 1}
    leaf = drawn.drawn_leaf(spec)
    lines = [leaves.mux2_subckt(spec, "model").rstrip("\n"), schematic_subckt(leaf),
             f"vdd vdd 0 {corner['vdd']!r}", f"vb b 0 {bias:.6g}"]
    for name, cell in (("model", "model"), ("schematic", leaf)):
        for terminal in ("a0", "a1", "y"):
            lines.append(f"v{name}_{terminal} b {name}_{terminal} dc 0 ac {ac[terminal]}")
        lines.append(f"x{name} {name}_a0 {name}_a1 {name}_y {select} vdd 0 {cell}")
    prints = ["c_model", "c_schematic"]
    analysis = "\n".join([f"ac lin 1 {gates.CAP_FREQUENCY:g} {gates.CAP_FREQUENCY:g}"] +
                         [f"let c_{name} = -imag(i(v{name}_y))/(2*pi*{gates.CAP_FREQUENCY:g})" for name in ("model", "schematic")])
    values = run_deck(corner, "Capacitance of y, model and schematic leaf", lines, prints, analysis)
    wiring = drawn.net_farads(netlist, "Y") - drawn.net_farads(netlist, "Y", on)
    return {"figure": "cap_y_farad", "corner": corner["name"], "at": f"{bias:.2f} V, {on} on",
            "table": farads, "second": values["c_schematic"] + wiring, "model_farad": values["c_model"],
            "schematic_farad": values["c_schematic"], "wiring_farad": wiring}


def second_calculation(extracted_folder=EXTRACTED, runs=RUNS, netlist_folder=ROOT / "build" / "extracted"):
    spec = gates.parse_spec(CHECK_SPEC)
    path = Path(netlist_folder) / f"pair_{drawn.drawn_leaf(spec)}.spice"
    netlist = drawn.read_netlist(path)
    drawn.check_netlist(path, netlist, spec)
    results = []
    for kind, (corner_name, level, side, tolerance) in CHECKS.items():
        corner = corners.corner(corner_name)
        table = read_table(extracted_folder, spec, corner, True)
        if kind == "ron":
            result = ron_check(netlist, table, corner, level, side)
        elif kind == "off":
            result = leak_check(netlist, table, corner, level)
        else:
            result = cap_check(netlist, spec, corner, runs)
        result["ratio"] = result["table"] / result["second"]
        result["tolerance"] = tolerance
        result["pass"] = abs(result["ratio"] - 1) <= tolerance
        results.append(result)
    return results


# COMMAND LINE
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.pairs",
                                     description="Gate tables of the drawn sorted pairs against the study's.")
    parser.add_argument("--study", default=str(STUDY), help="tables of the model leaves")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="tables of the extracted pairs")
    parser.add_argument("--corner", action="append", help=f"corner (default {', '.join(CORNERS)})")
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--check", action="store_true", help="work one figure of each kind out again")
    parser.add_argument("--runs", default=str(RUNS), help="kept run folders of the extracted tables")
    options = parser.parse_args(arguments)
    try:
        if options.check:
            return report_check(second_calculation(options.extracted, options.runs))
        rows = comparison(options.study, options.extracted, options.corner or CORNERS)
    except (gates.GateError, drawn.DrawnError, corners.CornerError, leaves.LeafError, ValueError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    write_csv(rows, options.csv, options.study, options.extracted)
    for row in rows:
        if row["finding"]:
            print(f"{row['spec']} {row['corner']} {row['figure']}: {row['extracted']:.4g} against "
                  f"{row['study']:.4g}, {100 * (row['ratio'] - 1):+.0f} %")
    print(f"pairs: {len(rows)} figures, {sum(row['finding'] for row in rows)} more than "
          f"{100 * (LIMIT - 1):.0f} % above the study, in {options.csv}")
    return 0


def report_check(results):
    for result in results:
        extra = {key: value for key, value in result.items() if key.endswith(("_ohm", "_farad")) and key != "figure"}
        print(f"{result['figure']} {result['corner']} at {result['at']}: table {result['table']:.5g}, "
              f"second {result['second']:.5g}, ratio {result['ratio']:.4f} "
              f"({'within' if result['pass'] else 'outside'} {100 * result['tolerance']:.0f} %) "
              + " ".join(f"{key} {value:.5g}" for key, value in extra.items()))
    return 0 if all(result["pass"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
