import argparse
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ladder_study import area, corners, drawn, leaves, local_tree, path, treedeck, wells
from ladder_study.treedeck import DeckError

# THE GLOBAL TREE ON THE PATH BENCH
# A 16:1 tree netlist of levels 4 to 7 (netlist/global16.spice, or Magic's
# extraction of the drawn tree) takes the place of the path bench's global
# pairs (path.global_tree_lines).  Its inner nets are named by the tree's own
# levels: n0_0 to n0_7 are level 4 outputs, n1_* level 5 and n2_* level 6.
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "global16.spice"
CHOICE = ROOT / "doc" / "study" / "choice.json"
LEAF_FOLDER = ROOT / "leaf"
SUBCKT = "global16"
WRAPPER = "global16_wells"
PORTS = path.GLOBAL_PORTS
LEVELS = len(area.GLOBAL_LEVELS)
INPUTS = area.LOCAL_TREES
SCHEMATIC_NODES = {f"n{level}_{index}": f"n{level}_{index}"
                   for level in range(LEVELS - 1) for index in range(INPUTS >> (level + 1))}
LEAVES = ("mux2_sorted", "mux2_sorted", "mux2_sorted_lp25", "mux2_sorted_half")  # as netlist/global16.tcl

STEPS = local_tree.STEPS + [(0, 255)]
MAX_RUNS = 3  # ngspice processes at once

# OWN CAPACITANCE
# As local_tree takes it, with every node of the tree held at mid-scale.  At
# 125 C the kit's off devices read a drain capacitance that jumps with the
# sign of Vds (a 2 um pfet 0.88 fF at +0.1 mV and 1.17 fF at -0.1 mV), and
# leakage alone leaves a probe on its bias resistor a few uV either side of
# the held level, which moved n1_0 by 3.1 fF between two netlists of the same
# devices.  Every probe is therefore pinned 5 mV above the rest through 1 MH,
# which at 1 MHz takes 2.5e-20 F off the reading.  Through a resistor the
# wells' leakage pulled the probe back across, and ngspice found no operating
# point for some nodes of the extracted tree with its diodes at ss.
OWN_NODES = list(SCHEMATIC_NODES) + ["OUT"]
HOLD_TAP = treedeck.CODES // 2
LIFT_VOLTS = 5e-3
FEED_HENRY = 1e6
HAND_LIMIT = 0.1e-15


# PAIRS
def pair_inputs(level, index):
    """Schematic names of the A0 and A1 nets of pair (level, index), level 0 being level 4 of rstring8."""
    if level == 0:
        return f"Y{2 * index}", f"Y{2 * index + 1}"
    return f"n{level - 1}_{2 * index}", f"n{level - 1}_{2 * index + 1}"


def pairs():
    return [(level, index) for level in range(LEVELS) for index in range(INPUTS >> (level + 1))]


# DRAWN WELLS
def leaf_wells(leaf, folder=LEAF_FOLDER):
    """(x, y) in um of the p-well hole ('hole') and the pfets' n-well ('nwell') of one sorted leaf."""
    try:
        wells_um = drawn.drawn_wells(leaf, folder)
    except drawn.DrawnError as error:
        raise DeckError(str(error)) from None
    return {"hole": wells_um["pw2dn"], "nwell": wells_um["ps2nw"]}


def magic_farad_um2():
    """Magic's well capacitance per um^2 (F) from the kit's tech file, p-well hole over deep n-well and n-well."""
    try:
        return dict(drawn.magic_farad_um2())
    except drawn.DrawnError as error:
        raise DeckError(str(error)) from None


def kit_farad_um2(corner):
    """The kit diodes' capacitance per um^2 (F) at a corner, at the mid-scale centre tap (tap 136)."""
    try:
        table = wells.simulate(corner)
    except (wells.WellError, corners.CornerError) as error:
        raise DeckError(str(error)) from None
    entry = table["rows"][wells.ROWS // 2]
    return {junction: entry[junction]["farad_um2"] for junction in wells.JUNCTIONS}


def kept_area(magic, kit):
    """Fraction of each well's area that a diode must add on top of Magic's area capacitance."""
    kept = {}
    for junction in wells.JUNCTIONS:
        if not kit[junction] > 0:
            raise DeckError(f"{junction} reads {kit[junction]:g} F/um2, not a positive capacitance")
        kept[junction] = max(0.0, 1 - magic[junction] / kit[junction])
    return kept


FULL_WELLS = {"pw2dn": 1.0, "ps2nw": 1.0}
# A kit diode with area=0 leaves NaN in the bench's operating point, so a
# diode that keeps no area takes this much (1e-22 F).
LEAST_AREA_UM2 = 1e-6


# WRAPPER
# The tree's pairs carry no well junctions (LVS compares devices only), so
# the tree is copied into a subcircuit of the same ports that adds, for
# every pair, the kit diode of its p-well hole from A0 to VDD and of its
# n-well from VSS to A1.  Each takes the well's perimeter, and the kept
# fraction of its area: all of it for the schematic, and for Magic's
# extraction only what the kit holds beyond Magic's own area term.
def diode_lines(nodes, kept, shapes, vdd="VDD", vss="VSS"):
    lines = []
    for level, index in pairs():
        a0, a1 = (nodes.get(name, name) for name in pair_inputs(level, index))
        hole, nwell = shapes[level]["hole"], shapes[level]["nwell"]
        hole_area, hole_perim = area.well_junction(hole)
        nwell_area, nwell_perim = area.well_junction(nwell)
        lines.append(leaves.well_line(f"dpw_{level}_{index}", a0, vdd, corners.WELL_MODELS["pw2dn"],
                                      max(hole_area * kept["pw2dn"], LEAST_AREA_UM2), hole_perim))
        lines.append(leaves.well_line(f"dnw_{level}_{index}", vss, a1, corners.WELL_MODELS["ps2nw"],
                                      max(nwell_area * kept["ps2nw"], LEAST_AREA_UM2), nwell_perim))
    return lines


def wells_netlist(netlist, nodes, kept, shapes, name=SUBCKT):
    """Text of subcircuit WRAPPER: the netlist's tree with the diodes of its drawn wells."""
    netlist = local_tree.check_netlist(netlist, nodes, name, PORTS)
    outside, ports, inside = local_tree.tree_body(local_tree.read_netlist(netlist), name, netlist, PORTS)
    lines = [f"* {name} of {netlist} with the kit diodes of its drawn wells,"
             f" area kept: pw2dn {kept['pw2dn']:.4f}, ps2nw {kept['ps2nw']:.4f}"]
    lines += [local_tree.absolute_include(statement, netlist) for statement in outside]
    lines.append(f".subckt {WRAPPER} {' '.join(ports)}")
    lines += inside
    lines += diode_lines(nodes, kept, shapes, ports[-2], ports[-1])
    lines.append(f".ends {WRAPPER}")
    return "\n".join(lines) + "\n"


def drawn_shapes(folder=LEAF_FOLDER):
    return [leaf_wells(leaf, folder) for leaf in LEAVES]


# THE STUDY'S OWN TREE
def study_netlist(choice):
    """Text of a subcircuit global16 of the study's leaves for levels 4 to 7, wells in the leaves."""
    lines = ["* global16 of the study's leaf model, written by ladder_study.global_tree"]
    lines += local_tree.study_leaves(choice, area.GLOBAL_LEVELS, "sorted", "global16")
    lines.append(f".subckt {SUBCKT} {' '.join(PORTS)}")
    for level, index in pairs():
        study_level = area.GLOBAL_LEVELS[level]
        output = "OUT" if level == LEVELS - 1 else f"n{level}_{index}"
        select = f"S{study_level} S{study_level}_B"
        for copy in range(choice[study_level][1]):
            lines.append(f"xl{level}_{index}_{copy} {' '.join(pair_inputs(level, index))} {output} {select}"
                         f" VDD VSS global16_l{study_level}")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


# EXTRACTED WIRING
# The pieces of one net are joined by the extraction's resistors, and the
# net's wiring is every capacitor from one of its pieces to another net.
def spice_value(word, where):
    try:
        return treedeck.spice_number(word, units=True)
    except ValueError:
        raise DeckError(f"{where}: value '{word}' is not a number") from None


def net_wiring(text, node, name=SUBCKT, where="netlist"):
    """Sum of the capacitors (F) between the net that holds node and every other net."""
    _, _, inside = local_tree.tree_body(text, name, where, PORTS)
    parent = {}

    def root(word):
        parent.setdefault(word, word)
        while parent[word] != word:
            parent[word] = parent[parent[word]]
            word = parent[word]
        return word

    capacitors = []
    for statement in inside:
        words = statement.split()
        letter = words[0][0].lower()
        if letter == "r" and len(words) >= 3:
            parent[root(words[1].lower())] = root(words[2].lower())
        elif letter == "c":
            if len(words) < 4:
                raise DeckError(f"{where}: capacitor '{statement[:60]}' has no value")
            capacitors.append((words[1].lower(), words[2].lower(), spice_value(words[3], where)))
        else:
            for word in words[1:]:
                root(word.lower())
    if node.lower() not in parent:
        raise DeckError(f"{where}: subcircuit {name} has no node {node}")
    net = root(node.lower())
    total = 0.0
    for first, second, farad in capacitors:
        if (root(first) == net) != (root(second) == net):
            total += farad
    return total


# RUNS
# WELL TAP PIECES
# An extracted net comes in pieces, and the diodes and probes go on the piece
# that holds the wells of the pair the net feeds: the nfets' body for an A0,
# the pfets' for an A1.  Of several such pieces the one Magic numbers first
# is taken, so that a rebuilt drawing maps the same way.
def well_pieces(text, name=SUBCKT, where="netlist"):
    """Map of each inner net's schematic name to its well tap piece in an extracted netlist."""
    _, _, inside = local_tree.tree_body(text, name, where, PORTS)
    bodies = {}
    for statement in inside:
        words = statement.split()
        if words[0][0].lower() != "x" or len(words) < 6:
            continue
        kind = "nfet" if "nfet" in words[5].lower() else "pfet" if "pfet" in words[5].lower() else None
        if kind:
            bodies.setdefault((words[4].split("__")[0].lower(), kind), set()).add(words[4])

    def order(piece):
        return [int(number) for number in re.findall(r"\d+", piece.split("__", 1)[-1])] + [piece]

    pieces = {}
    for level, index in pairs():
        for side, net in enumerate(pair_inputs(level, index)):
            if net not in SCHEMATIC_NODES:
                continue
            found = bodies.get((net.lower(), "nfet" if side == 0 else "pfet"))
            if not found:
                raise DeckError(f"{where}: no {'nfet' if side == 0 else 'pfet'} of subcircuit {name} has its body on {net}")
            pieces[net] = min(found, key=order)
    missing = [net for net in SCHEMATIC_NODES if net not in pieces]
    if missing:
        raise DeckError(f"{where}: no pair takes {', '.join(missing)} as an input")
    return pieces


def submit_own(pool, netlist, setup, folder, nodes, name=SUBCKT, probes=OWN_NODES):
    """Futures of the own capacitance of each probe, each a deck of its own."""
    return {probe: pool.submit(local_tree.own_capacitance, netlist, setup, probe, folder, nodes, LIFT_VOLTS,
                               name=name, expected=PORTS, probes=OWN_NODES, hold_tap=HOLD_TAP, feed_henry=FEED_HENRY)
            for probe in probes}


def own_results(futures, where):
    found = {}
    for probe, future in futures.items():
        own, change = future.result()
        if abs(change) >= local_tree.FREQUENCY_LIMIT:
            raise DeckError(f"{where}: own capacitance of {probe} changes by {change:+.2%} at f/10,"
                            " over the 1 % check")
        found[probe] = own
    return found


def run_steps(choice, setup, folder, global_tree, steps=STEPS, pool=None):
    """Futures of the path bench's steps and of the operating point at each end code."""
    hold = local_tree.hold_seconds(setup["name"])
    setup = dict(setup, wiring_farad=path.wiring_farad(choice))
    waves = [pool.submit(path.run_step, choice, setup, a, b, folder, hold=hold, global_tree=global_tree)
             for a, b in steps]
    ends = sorted({b for _, b in steps})
    points = {code: pool.submit(path.run_dc, choice, setup, code, folder, global_tree=global_tree) for code in ends}
    return waves, points, hold


def step_results(setup, steps, waves, points, hold):
    points = {code: future.result() for code, future in points.items()}
    results = []
    for (a, b), future in zip(steps, waves):
        wave, _ = future.result()
        results.append(path.step_result(wave, a, b, setup["vdd"], points[b]["out_volts"], hold=hold))
    return results, points


# RESULT FILE
def value_rows(corner, quantity, values, digits=7):
    return [[corner, "", f"{quantity}_{node}", node, treedeck.number(value, digits)] for node, value in values.items()]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.global_tree")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="netlist holding subckt global16 (default netlist/global16.spice)")
    parser.add_argument("--study", action="store_true",
                        help="the study's own pairs: the unchanged path bench, and a global16 of its leaf model"
                             " for the own capacitance")
    parser.add_argument("--extracted", action="store_true",
                        help="the netlist is Magic's extraction: its wells' diodes take only what Magic leaves out")
    parser.add_argument("--schematic", default=str(NETLIST),
                        help="with --extracted, the schematic of the hand check (default netlist/global16.spice)")
    parser.add_argument("--corner", action="append", required=True, help="study corner (repeat)")
    parser.add_argument("--node", type=local_tree.node_option, action="append", default=[],
                        help="netlist name of an inner net, as n0_6=n0_6__label7xt12 (repeat)")
    parser.add_argument("--pieces", action="store_true",
                        help="with --extracted, name every inner net by its well tap piece")
    parser.add_argument("--choice", default=str(CHOICE),
                        help="study choice for the bench (default doc/study/choice.json)")
    parser.add_argument("--no-steps", action="store_true", help="leave out the steps on the path bench")
    parser.add_argument("--no-own", action="store_true", help="leave out each node's own capacitance")
    parser.add_argument("--csv", help="result file (default: none)")
    parser.add_argument("--run-dir", help="folder of the ngspice runs (default: a new temporary folder)")
    options = parser.parse_args(arguments)
    if options.study and (options.extracted or options.node or options.pieces):
        parser.error("--study takes neither --extracted, --node nor --pieces")
    if options.pieces and (options.node or not options.extracted):
        parser.error("--pieces goes with --extracted and without --node")

    base = Path(options.run_dir or tempfile.mkdtemp(prefix="global_tree.")).resolve()
    try:
        nodes = local_tree.node_map(options.node, SCHEMATIC_NODES)
        if options.pieces:
            nodes = well_pieces(local_tree.read_netlist(Path(options.netlist)), where=options.netlist)
        choice = treedeck.read_choice(options.choice)
        setups = {name: treedeck.corner_setup(name) for name in dict.fromkeys(options.corner)}
        base.mkdir(parents=True, exist_ok=True)
        if options.study:
            options.netlist = str(base / "study_global16.spice")
            Path(options.netlist).write_text(study_netlist(choice))
        netlist = local_tree.check_netlist(options.netlist, nodes, SUBCKT, PORTS)
        if options.extracted:
            schematic = local_tree.check_netlist(options.schematic, SCHEMATIC_NODES, SUBCKT, PORTS)
    except (DeckError, OSError) as error:
        print(f"ladder_study.global_tree: {error}", file=sys.stderr)
        return 1
    print(f"netlist {netlist}, runs in {base}", flush=True)

    # WELLS
    wrappers, kept = {}, {}
    if not options.study:
        try:
            shapes = drawn_shapes()
            magic = magic_farad_um2() if options.extracted else None
            for name in setups:
                if options.extracted:
                    kit = kit_farad_um2(name)
                    kept[name] = kept_area(magic, kit)
                    print(f"corner {name}: kit area capacitance at tap 136 pw2dn {kit['pw2dn'] * 1e15:.3f},"
                          f" ps2nw {kit['ps2nw'] * 1e15:.3f} fF/um2 against Magic's {magic['pw2dn'] * 1e15:.3f}"
                          f" and {magic['ps2nw'] * 1e15:.3f}; area kept pw2dn {kept[name]['pw2dn']:.3f},"
                          f" ps2nw {kept[name]['ps2nw']:.3f}")
                else:
                    kept[name] = dict(FULL_WELLS)
                wrappers[name] = base / name / f"{WRAPPER}.spice"
                wrappers[name].parent.mkdir(parents=True, exist_ok=True)
                wrappers[name].write_text(wells_netlist(netlist, nodes, kept[name], shapes))
        except (DeckError, OSError, corners.CornerError) as error:
            print(f"ladder_study.global_tree: {error}", file=sys.stderr)
            return 1

    status = 0
    rows = []
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        # SUBMIT
        stepped, owned = {}, {}
        for name, setup in setups.items():
            if not options.no_steps:
                global_tree = None if options.study else {"netlist": wrappers[name], "subckt": WRAPPER}
                stepped[name] = run_steps(choice, setup, base / name / "steps", global_tree, pool=pool)
            if not options.no_own:
                jobs = {"own": (netlist, SUBCKT, nodes)} if options.study else {
                    "own": (wrappers[name], WRAPPER, nodes), "own_bare": (netlist, SUBCKT, nodes)}
                if options.extracted:
                    jobs["own_schematic"] = (schematic, SUBCKT, SCHEMATIC_NODES)
                owned[name] = {quantity: submit_own(pool, source, setup, base / name / quantity, source_nodes,
                                                    subckt)
                               for quantity, (source, subckt, source_nodes) in jobs.items()}

        # GATHER
        for name, setup in setups.items():
            print(f"corner {name}: vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.2f} ohm with wiring")
            if name in kept:
                rows += [[name, "", f"area_kept_{junction}", "", treedeck.number(kept[name][junction], 5)]
                         for junction in wells.JUNCTIONS]
            if name in stepped:
                waves, points, hold = stepped[name]
                try:
                    results, dc_points = step_results(setup, STEPS, waves, points, hold)
                except DeckError as error:
                    print(f"ladder_study.global_tree: corner {name}: {error}", file=sys.stderr)
                    status = 1
                else:
                    print(f"  steps on the path bench, hold {hold * 1e9:.0f} ns")
                    for entry in results:
                        print(f"  step {entry['from']:>3} to {entry['to']:>3}: settle {entry['settle_ns']:7.1f} ns"
                              f" ({entry['settle_op_ns']:7.1f} ns to the operating point),"
                              f" final {entry['out_lsb']:+.4f} LSB")
                    for code, point in dc_points.items():
                        print(f"  dc code {code:>3}: out {point['out_lsb']:+.4f} LSB, tap {point['tap_lsb']:+.4f} LSB")
                    rows += local_tree.step_rows(name, results)
                    rows += [[name, str(code), "dc_error_lsb", "out", treedeck.number(point["out_lsb"], 4)]
                             for code, point in dc_points.items()]
            if name not in owned:
                continue
            try:
                found = {quantity: own_results(futures, base / name / quantity)
                         for quantity, futures in owned[name].items()}
            except DeckError as error:
                print(f"ladder_study.global_tree: corner {name}: {error}", file=sys.stderr)
                status = 1
                continue
            print(f"  own capacitance (fF), every other node held at tap {HOLD_TAP}: {', '.join(found)}")
            for probe in OWN_NODES:
                print(f"    {probe:>5} " + " ".join(f"{found[quantity][probe] * 1e15:8.3f}" for quantity in found))
            for quantity, values in found.items():
                rows += value_rows(name, quantity, values)

            # HAND CHECK
            if options.extracted:
                try:
                    text = local_tree.read_netlist(netlist)
                    wiring = {probe: net_wiring(text, nodes.get(probe, probe), SUBCKT, netlist)
                              for probe in OWN_NODES}
                except DeckError as error:
                    print(f"ladder_study.global_tree: {error}", file=sys.stderr)
                    status = 1
                    continue
                rows += value_rows(name, "wiring", wiring)
                print("  hand check: schematic own + extracted wiring - extracted own (fF)")
                for probe in OWN_NODES:
                    miss = found["own_schematic"][probe] + wiring[probe] - found["own_bare"][probe]
                    rows.append([name, "", f"hand_{probe}", probe, treedeck.number(miss, 4)])
                    print(f"    {probe:>5} wiring {wiring[probe] * 1e15:7.3f}, off by {miss * 1e15:+.4f}")
                    if abs(miss) > HAND_LIMIT:
                        print(f"ladder_study.global_tree: corner {name}: {probe} misses the hand check by"
                              f" {miss * 1e15:+.3f} fF, over {HAND_LIMIT * 1e15:g} fF", file=sys.stderr)
                        status = 1
    seconds = time.monotonic() - start
    print(f"ngspice {seconds:.0f} s, up to {MAX_RUNS} runs at once")

    if options.csv:
        renamed = [f"{key}={value}" for key, value in nodes.items() if key != value]
        notes = [f"netlist {netlist}, subckt {SUBCKT}; inner nets " + (" ".join(renamed) if renamed else
                                                                         "as in the schematic"),
                 "settle rows: ladder_study.path's bench with " + (
                     "its own pairs of levels 4 to 7" if options.study else
                     f"levels 4 to 7 from {WRAPPER}, the netlist with the kit diodes of every pair's drawn wells")
                 + f" and the study's pairs of levels 0 to 3, wells and tap wiring from {options.choice};"
                 f" code 'from>to'; hold {round(path.HOLD * 1e9)} ns, "
                 + ", ".join(f"{hold} ns at {name}" for name, hold in local_tree.HOLD_NS.items()),
                 "dc_error_lsb: OUT at the end code's operating point against the ideal tap, in LSB",
                 f"own_NODE: farad, the node's own capacitance at {local_tree.OWN_FREQUENCY:g} Hz with every"
                 f" port, select and other node held at tap {HOLD_TAP}'s voltage, every gate off, and the node"
                 f" pinned {LIFT_VOLTS * 1e3:g} mV above them through {FEED_HENRY:g} H; "
                 + ("the study's leaves with their model wells" if options.study else
                    "with the wells' diodes; own_bare_NODE without them"),
                 f"ngspice {seconds:.0f} s for all runs, up to {MAX_RUNS} at once",
                 "area_kept_JUNCTION: fraction of each well's area in its diode (perimeter always whole);"
                 " below 1 the rest is Magic's area capacitance, which the extraction already holds"]
        if options.extracted:
            notes.append(f"wiring_NODE: farad of the extracted capacitors from the net to other nets;"
                         f" own_schematic_NODE: own_bare of {schematic}; hand_NODE: own_schematic + wiring"
                         " - own_bare, farad")
        treedeck.write_csv(options.csv, treedeck.command_line("ladder_study.global_tree", arguments), notes,
                           local_tree.COLUMNS, rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
