import argparse
import math
import numbers
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ladder_study import area, corners, estimate, path, treedeck
from ladder_study.treedeck import DeckError

# A LOCAL TREE ON ITS ROW
# A 16:1 tree netlist (netlist/tree16.spice, or Magic's extraction of the drawn
# tree) sits on row 8 of the 256-unit string, its T0..T15 on taps t128..t143
# and its wells on T8 = t136.  For a local code c the path runs from T(c)
# through n0_(c/2), n1_(c/4) and n2_(c/8) to Y, and level k's selects are
# bit k of c.
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "tree16.spice"
CHOICE = ROOT / "doc" / "study" / "choice.json"
SUBCKT = "tree16"
INSTANCE = "xtree"
ROW = 8
FIRST_TAP = ROW * area.ROW_UNITS
CENTRE = area.centre_tap(FIRST_TAP) - FIRST_TAP
LEVELS = len(area.LOCAL_LEVELS)
PORTS = ([f"T{tap}" for tap in range(area.ROW_UNITS)] + ["Y"]
         + [name for level in area.LOCAL_LEVELS for name in (f"S{level}", f"S{level}_B")] + ["VDD", "VSS"])
CODES = [13, 1, 8]
# The schematic's names of the inner nodes, which a netlist may name otherwise.
SCHEMATIC_NODES = {f"n{level}_{index}": f"n{level}_{index}"
                   for level in range(LEVELS - 1) for index in range(area.ROW_UNITS >> (level + 1))}

# ON-RESISTANCE
# At 1 uA the drops move the path's nodes by tens of mV: at ss_cold, code 13,
# level 0 reads 35.5 kohm, and 48.4 kohm at half the current, against 56.0
# kohm small-signal (an ac run), and at ss halving moves it by 2 %.  At 1 nA
# halving moves no level by 0.2 %, and every level lies within 0.12 % of the
# small-signal figure.  Every drop is taken against the operating point
# without test current, which leaves out the drop of the tree's own leakage:
# at ss, 125 C, that alone adds 18 % to level 0 at 1 nA.
TEST_AMPS = 1e-9
HALVING_LIMIT = 0.01
# Without test current every node of the path sits on its tap, and T8 on its
# own, but for the drops of leakage.  ngspice solves a deck with a floating
# node without a word and puts every node anywhere, so a node further off
# than this stops the run.
SETTLED_VOLTS = 0.01
OP_OPTIONS = "option reltol=1e-9 vntol=1e-12 abstol=1e-18"

# CAPACITANCE
# C = Im(1/V) / (2 pi f) with 1 A ac into the node at a frequency where every
# path of the deck is quasi-static (its R C well under 1 / (2 pi f)).  There
# C is the deck's capacitance seen from the node: each capacitor counts with
# the square of the node's dc division to it, so the on-gates of the path
# bring most of the path's capacitance to each of its nodes.  A node's own
# capacitance would need a frequency at which its on-gates isolate it, and at
# ss no such frequency holds C within 1 % over a decade.
FREQUENCY = 1e4
FREQUENCY_LIMIT = 0.01
CAPS = ("tap", "n0", "n1", "n2", "y", "centre")

# STEPS ON THE PATH BENCH
# The study's path bench (ladder_study.path) with its rows of levels 0 to 3
# replaced by instances of the netlist's tree, at the holds of the study.
STEPS = [(0, 144), (255, 144), (0, 145), (255, 141)]
HOLD_NS = {"ss_cold": 4000, "tt_cold": 3000}
MAX_RUNS = 3  # ngspice processes at once


# CODES AND NODES
def check_local_code(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < area.ROW_UNITS:
        raise DeckError(f"local code {code!r} is not a whole number from 0 to {area.ROW_UNITS - 1}")
    return int(code)


def path_names(code):
    """Schematic names of the path's nodes for a local code, the tap first and Y last."""
    check_local_code(code)
    return [f"T{code}"] + [f"n{level}_{code >> (level + 1)}" for level in range(LEVELS - 1)] + ["Y"]


def deck_node(name, nodes=SCHEMATIC_NODES):
    """The deck's node for a schematic name: a port on the row's tap or Y, or an inner node of the tree."""
    if re.fullmatch(r"T\d+", name):
        return treedeck.tap_node(FIRST_TAP + int(name[1:]))
    if name == "Y":
        return "y"
    if name not in nodes:
        raise DeckError(f"no netlist name given for the tree's node {name}")
    return f"{INSTANCE}.{nodes[name]}".lower()


def node_map(pairs, schematic_nodes=SCHEMATIC_NODES):
    """The schematic names with the given (schematic, netlist) pairs in place."""
    nodes = dict(schematic_nodes)
    for schematic, name in pairs:
        if schematic not in schematic_nodes:
            raise DeckError(f"'{schematic}' is not an inner node of the tree ({', '.join(schematic_nodes)})")
        if not re.fullmatch(r"[A-Za-z0-9_#\[\]<>.$:-]+", name or ""):
            raise DeckError(f"netlist node name {name!r} for {schematic} is not one SPICE word")
        nodes[schematic] = name
    return nodes


# NETLIST
def read_netlist(netlist):
    netlist = Path(netlist)
    try:
        return netlist.read_text()
    except OSError as error:
        raise DeckError(f"{netlist}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DeckError(f"{netlist}: file is not text") from None


def _statements(text):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s|//", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


# Nodes that each element letter takes; an instance takes all words before its
# first parameter but the last, which names its subcircuit.
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
                 "e": 4, "g": 4, "s": 4, "m": 4, "q": 3, "j": 3}


def subckt_nodes(text, name=SUBCKT, where="netlist", expected=PORTS):
    """Ports and the set of every node (lower case) of the one subcircuit of that name."""
    found = []
    open_subckts = []
    for statement in _statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            open_subckts.append(words[1].lower() if len(words) > 1 else "")
            if open_subckts == [name.lower()]:
                found.append({"ports": [word for word in words[2:] if "=" not in word], "nodes": set()})
        elif keyword == ".ends":
            open_subckts = open_subckts[:-1]
        elif open_subckts == [name.lower()]:
            letter = keyword[0]
            if letter == "x":
                inner = [word for word in words[1:] if "=" not in word]
                found[-1]["nodes"].update(word.lower() for word in inner[:-1])
            elif letter in ELEMENT_NODES:
                found[-1]["nodes"].update(word.lower() for word in words[1:1 + ELEMENT_NODES[letter]])
    if len(found) != 1:
        raise DeckError(f"{where}: expected one subcircuit '{name}', found {len(found)}")
    ports = found[0]["ports"]
    if [port.lower() for port in ports] != [port.lower() for port in expected]:
        raise DeckError(f"{where}: subcircuit {name} has ports '{' '.join(ports)}',"
                        f" expected '{' '.join(expected)}'")
    return ports, found[0]["nodes"] | {port.lower() for port in ports}


def check_netlist(netlist, nodes=SCHEMATIC_NODES, name=SUBCKT, expected=PORTS):
    """The netlist's absolute path, once its tree has the right ports and every node asked for."""
    netlist = Path(netlist).resolve()
    _, found = subckt_nodes(read_netlist(netlist), name, netlist, expected)
    missing = [f"{netlist_name} (for {schematic})" for schematic, netlist_name in nodes.items()
               if netlist_name.lower() not in found]
    if missing:
        raise DeckError(f"{netlist}: subcircuit {name} has no node {', '.join(missing)}")
    return netlist


# THE STUDY'S OWN TREE
# The same tree written from the study's leaf model (ladder_study.leaves), at
# the levels and counts of the choice, so that the drawn tree can be held to
# the figures that the study chose it by.
def study_leaves(choice, levels, kind, prefix):
    """Subcircuits PREFIX_lK of the choice's leaves on the given levels, which must all be of kind."""
    lines = []
    for level in levels:
        spec, _ = choice[level]
        if spec["kind"] != kind:
            raise DeckError(f"level {level} of the choice is a {spec['kind']} leaf, not a {kind} leaf")
        lines.append(treedeck.mux2_subckt(spec, f"{prefix}_l{level}").rstrip("\n"))
    return lines


def study_netlist(choice):
    """Text of a subcircuit tree16 of the study's leaves for levels 0 to 3, ports as PORTS.

    Its leaves are named tree16_lK, apart from the path bench's own mux2_lK.
    """
    lines = ["* tree16 of the study's leaf model, written by ladder_study.local_tree"]
    lines += study_leaves(choice, area.LOCAL_LEVELS, "row", "tree16")
    lines.append(".subckt tree16 " + " ".join(PORTS))
    centre = f"T{CENTRE}"
    for level in area.LOCAL_LEVELS:
        count = choice[level][1]
        for index in range(area.ROW_UNITS >> (level + 1)):
            if level == 0:
                inputs = [f"T{2 * index}", f"T{2 * index + 1}"]
            else:
                inputs = [f"n{level - 1}_{2 * index}", f"n{level - 1}_{2 * index + 1}"]
            output = "Y" if level == LEVELS - 1 else f"n{level}_{index}"
            for copy in range(count):
                lines.append(f"xl{level}_{index}_{copy} {' '.join(inputs)} {output} S{level} S{level}_B VDD VSS"
                             f" {centre} {centre} tree16_l{level}")
    lines.append(".ends tree16")
    return "\n".join(lines) + "\n"


# DECK
# One deck per corner and code: three operating points (no test current, the
# test current and half of it), then one ac run per probed node, each with 1 A
# into its own node and none into the others, altered between runs.
def measure_deck(netlist, vdd, unit_ohm, header, code, nodes=SCHEMATIC_NODES, test_amps=TEST_AMPS,
                 frequency=FREQUENCY, name=SUBCKT):
    check_local_code(code)
    for value, what in ((test_amps, "test current"), (frequency, "frequency")):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise DeckError(f"{what} must be a positive number, found {value!r}")
    netlist = str(netlist)
    if not Path(netlist).is_absolute() or any(character.isspace() for character in netlist):
        raise DeckError(f"netlist '{netlist}' must be an absolute path without spaces")
    names = path_names(code)
    probes = probe_nodes(code, nodes)
    volts = [deck_node(node, nodes) for node in names] + [deck_node(f"T{CENTRE}", nodes)]

    lines = [f"Local tree {name} on row {ROW} of the string, local code {code}"]
    lines += header
    lines.append(f".include {netlist}")
    lines += treedeck.supply_lines(vdd)
    lines += treedeck.string_lines(unit_ohm, vdd)
    for level, (select, select_b) in enumerate(treedeck.select_volts(FIRST_TAP + code, vdd)[:LEVELS]):
        lines += [f"vs{level} s{level} 0 {select!r}", f"vsb{level} sb{level} 0 {select_b!r}"]
    taps = " ".join(treedeck.tap_node(FIRST_TAP + tap) for tap in range(area.ROW_UNITS))
    selects = " ".join(f"s{level} sb{level}" for level in range(LEVELS))
    lines.append(f"{INSTANCE} {taps} y {selects} vdd 0 {name}")
    lines.append("itest y 0 dc 0")
    lines += [f"ip{index} 0 {node} dc 0 ac 0" for index, node in enumerate(probes)]

    lines += [".options klu", ".control", "set num_threads=1", "set numdgt=12", OP_OPTIONS]
    for run, amps in enumerate((0.0, test_amps, test_amps / 2)):
        lines += [f"alter itest dc = {amps!r}", "op"]
        lines += [f"let d{run}_{level} = v({volts[level]}) - v({volts[level + 1]})" for level in range(LEVELS)]
        lines += [f"let u{run}_{index} = v({node})" for index, node in enumerate(volts)]
        lines.append("print " + " ".join([f"d{run}_{level}" for level in range(LEVELS)]
                                         + [f"u{run}_{index}" for index in range(len(volts))]))
    lines.append("alter itest dc = 0")
    lines += cap_lines(probes, frequency)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_lines(probes, frequency=FREQUENCY):
    """Control lines giving capN and lowN, the capacitance at probes[N] at the frequency and a tenth of it.

    The deck holds 'ipN 0 NODE dc 0 ac 0' for each probe, and each ac run
    puts 1 A into its own node only.
    """
    lines = []
    for index, node in enumerate(probes):
        lines += [f"alter @ip{index}[acmag] = 1", f"ac dec 1 {frequency / 10!r} {frequency!r}",
                  f"let c{index} = imag(1 / v({node})) / (2 * pi * frequency)",
                  f"let cap{index} = real(c{index}[1])", f"let low{index} = real(c{index}[0])",
                  f"print cap{index} low{index}", f"alter @ip{index}[acmag] = 0"]
    return lines


def read_caps(output, probes, where="measure"):
    """(capacitance at the frequency, at a tenth of it) of each probe, each positive."""
    found = []
    for index, node in enumerate(probes):
        cap = corners.read_printed(output, f"cap{index}", where, DeckError)
        low = corners.read_printed(output, f"low{index}", where, DeckError)
        if not (cap > 0 and low > 0):
            raise DeckError(f"{where}: node {node} reads {cap:g} F, not a positive capacitance;"
                            " is it a node of the tree?")
        found.append((cap, low))
    return found


def probe_nodes(code, nodes=SCHEMATIC_NODES):
    """Deck nodes that take the ac current, each once: the path's, then the centre tap."""
    probes = []
    for name in path_names(code) + [f"T{CENTRE}"]:
        node = deck_node(name, nodes)
        if node not in probes:
            probes.append(node)
    return probes


# RESULTS
def read_measure(output, code, vdd, test_amps=TEST_AMPS, nodes=SCHEMATIC_NODES, where="measure"):
    """On-resistance of each level and capacitance at each node from the deck's printed values."""
    def value(name):
        return corners.read_printed(output, name, where, DeckError)

    names = path_names(code) + [f"T{CENTRE}"]
    volts = [{name: value(f"u{run}_{index}") for index, name in enumerate(names)} for run in range(3)]
    for name, tap in zip(names, [code] * (LEVELS + 1) + [CENTRE]):
        ideal = (FIRST_TAP + tap) * vdd / treedeck.CODES
        if abs(volts[0][name] - ideal) > SETTLED_VOLTS:
            raise DeckError(f"{where}: without test current {name} sits at {volts[0][name]:.6g} V, more than"
                            f" {SETTLED_VOLTS * 1e3:g} mV from its tap T{tap} at {ideal:.6g} V;"
                            " is every node of the path connected?")
    drops = [[value(f"d{run}_{level}") for level in range(LEVELS)] for run in range(3)]
    ron = [(drops[1][level] - drops[0][level]) / test_amps for level in range(LEVELS)]
    halved = [(drops[2][level] - drops[0][level]) / (test_amps / 2) for level in range(LEVELS)]
    for level, (full, half) in enumerate(zip(ron, halved)):
        if not (full > 0 and half > 0):
            raise DeckError(f"{where}: level {level} ({names[level]} to {names[level + 1]}) reads"
                            f" {full:g} ohm, not a positive resistance; is every node of the path connected?")

    probes = probe_nodes(code, nodes)
    found = read_caps(output, probes, where)
    cap, tenth = {}, {}
    for quantity, name in zip(CAPS, names[:LEVELS + 1] + names[-1:]):
        cap[quantity], tenth[quantity] = found[probes.index(deck_node(name, nodes))]
    return {"code": code, "names": names, "ron": ron, "ron_halved": halved, "cap": cap, "cap_tenth": tenth,
            "volts": volts, "test_amps": test_amps}


def cap_nodes(code):
    """Schematic name of each capacitance quantity's node."""
    names = path_names(code)
    return dict(zip(CAPS, names + [f"T{CENTRE}"]))


def checks(result):
    """(quantity, relative change) of halving the test current and of a tenth of the frequency."""
    found = [(f"ron_l{level}", result["ron_halved"][level] / result["ron"][level] - 1) for level in range(LEVELS)]
    found += [(f"cap_{quantity}", result["cap_tenth"][quantity] / result["cap"][quantity] - 1) for quantity in CAPS]
    return found


def failed_checks(result):
    return [(quantity, change) for quantity, change in checks(result)
            if abs(change) >= (HALVING_LIMIT if quantity.startswith("ron") else FREQUENCY_LIMIT)]


# OWN CAPACITANCE
# The quasi-static figures above hold what a node reaches.  A node's own
# capacitance is taken with the tree copied to the top level, every port and
# every inner node held by a source at the centre tap's voltage, the selects
# too, so that no gate has a voltage across it and every device is off.  The
# probed node alone is left free on 1 Gohm, with 1 A ac into it.  Every other
# node is then an ac ground, and Im(1/V) / (2 pi f) is the capacitance that
# the node carries to all of them, its junctions, gate overlaps and wiring.
OWN_FREQUENCY = 1e6
OWN_BIAS_OHM = 1e9
OWN_NODES = ([f"n{level}_{index}" for level in range(LEVELS - 1) for index in range(area.ROW_UNITS >> (level + 1))]
             + ["Y", "T13"])


def tree_body(text, name=SUBCKT, where="netlist", expected=PORTS):
    """(statements outside the tree, ports, statements inside it) of a netlist's tree subcircuit."""
    ports, _ = subckt_nodes(text, name, where, expected)
    outside, inside = [], []
    depth = 0
    within = False
    for statement in _statements(text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and statement.split()[1].lower() == name.lower():
                within = True
                continue
        elif keyword == ".ends":
            depth -= 1
            if within and depth == 0:
                within = False
                continue
        elif keyword == ".end":
            continue
        (inside if within else outside).append(statement)
    return outside, ports, inside


def rename_nodes(statement, rename):
    """One element statement with each node word passed through rename."""
    words = statement.split()
    letter = words[0][0].lower()
    if letter == "x":
        plain = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
        positions = plain[:-1]
    elif letter in ELEMENT_NODES:
        positions = range(1, 1 + ELEMENT_NODES[letter])
    else:
        return statement
    for position in positions:
        words[position] = rename(words[position])
    return " ".join(words)


def absolute_include(statement, netlist):
    """An .include statement of the netlist with its file taken from the netlist's folder."""
    words = statement.split()
    if words[0].lower() != ".include" or len(words) != 2:
        return statement
    included = Path(words[1].strip("'\""))
    return f".include {included if included.is_absolute() else (Path(netlist).parent / included).resolve()}"


def own_deck(netlist, vdd, header, probe, nodes=SCHEMATIC_NODES, frequency=OWN_FREQUENCY, name=SUBCKT,
             expected=PORTS, probes=OWN_NODES, hold_tap=None, lift_volts=0.0, feed_henry=None):
    """Deck giving 'own', the capacitance of one node of the tree with every other node held.

    Every node is held at hold_tap's voltage, the centre tap of the tree's row unless given.
    The probe's bias resistor goes to lift_volts above it, or with feed_henry an inductor
    of that value pins it there.
    """
    netlist = Path(netlist)
    text = read_netlist(netlist)
    outside, ports, inside = tree_body(text, name, netlist, expected)
    hold = (area.centre_tap(FIRST_TAP) if hold_tap is None else hold_tap) * vdd / treedeck.CODES
    inner = {nodes[schematic].lower(): schematic for schematic in nodes}
    if probe not in probes:
        raise DeckError(f"own capacitance is taken at {', '.join(probes)}, not {probe}")
    port_nodes = {}
    for port in ports:
        if port.upper() == "VDD":
            port_nodes[port.lower()] = "vdd"
        elif port.upper() == "VSS":
            port_nodes[port.lower()] = "0"
        else:
            port_nodes[port.lower()] = f"p_{port.lower()}"

    def rename(word):
        lower = word.lower()
        return port_nodes.get(lower, f"i_{lower}")

    lines = [f"Own capacitance of {probe} in {name} with every other node held at {hold:.6g} V"]
    lines += header
    lines += [absolute_include(statement, netlist) for statement in outside]
    lines += [rename_nodes(statement, rename) for statement in inside]
    lines += treedeck.supply_lines(vdd)
    lines.append(f"vhold hold 0 dc {hold!r}")
    held = [f"p_{port.lower()}" for port in ports if port.upper() not in ("VDD", "VSS")]
    held += [f"i_{netlist_name}" for netlist_name in inner]
    probed = f"p_{probe.lower()}" if probe in ports else f"i_{nodes[probe].lower()}" if probe in nodes else None
    if probed not in held:
        raise DeckError(f"{netlist}: subcircuit {name} has no node for {probe}")
    if lift_volts:
        lines.append(f"vlift lift hold dc {lift_volts!r}")
    for index, node in enumerate(held):
        if node == probed:
            bias = "lift" if lift_volts else "hold"
            lines.append(f"lfeed {node} {bias} {feed_henry!r}" if feed_henry else
                         f"rbias {node} {bias} {OWN_BIAS_OHM!r}")
            lines.append(f"iprobe 0 {node} dc 0 ac 1")
        else:
            lines.append(f"vheld{index} {node} hold dc 0")
    # With every gate off, a piece of an extracted net that reaches the rest
    # only through a device's terminal floats at dc, so every node gets a
    # 1e15 ohm shunt; it carries no imaginary part.
    lines += [".options klu rshunt=1e15", ".control", "set num_threads=1", "set numdgt=12", "op",
              f"ac dec 1 {frequency / 10!r} {frequency!r}",
              f"let c = imag(1 / v({probed})) / (2 * pi * frequency)",
              "let own = real(c[1])", "let own_tenth = real(c[0])", "print own own_tenth", ".endc", ".end"]
    # the probed node's own dc level, before the ac runs replace the vectors
    lines.insert(lines.index("op") + 1, f"let own_offset = v({probed}) - v(hold)")
    lines.insert(lines.index("op") + 2, "print own_offset")
    return "\n".join(lines) + "\n"


def own_capacitance(netlist, setup, probe, folder, nodes=SCHEMATIC_NODES, lift_volts=0.0, **deck_options):
    """(own capacitance in F, its relative change at a tenth of the frequency) of one node.

    deck_options go to own_deck (name, expected, probes, hold_tap, feed_henry).
    """
    deck = own_deck(netlist, setup["vdd"], setup["header"], probe, nodes, lift_volts=lift_volts, **deck_options)
    folder = Path(folder) / f"own_{probe}"
    output = treedeck.run_ngspice(deck, folder, "own")
    return read_own(output, probe, folder / "own.log", lift_volts)


def read_own(output, probe, where="own", lift_volts=0.0):
    """(own capacitance in F, its relative change at a tenth of the frequency) from an own deck's output."""
    # Off devices hold the free node only by their leakage, so a solution
    # away from the held level would give junctions at another bias.
    offset = corners.read_printed(output, "own_offset", where, DeckError)
    if abs(offset - lift_volts) > SETTLED_VOLTS:
        raise DeckError(f"{where}: {probe} settles {offset * 1e3:+.3g} mV from the held level,"
                        f" more than {SETTLED_VOLTS * 1e3:g} mV"
                        + (f" from its lift of {lift_volts * 1e3:+g} mV" if lift_volts else ""))
    if lift_volts and offset * lift_volts <= 0:
        raise DeckError(f"{where}: {probe} settles {offset * 1e3:+.3g} mV from the held level,"
                        f" not on the side of its lift of {lift_volts * 1e3:+g} mV")
    own = corners.read_printed(output, "own", where, DeckError)
    tenth = corners.read_printed(output, "own_tenth", where, DeckError)
    if not own > 0:
        raise DeckError(f"{where}: {probe} reads {own:g} F, not a positive capacitance")
    return own, tenth / own - 1


# RUNS
def measure(netlist, setup, code, folder, nodes=SCHEMATIC_NODES, test_amps=TEST_AMPS, frequency=FREQUENCY):
    """Check the netlist, run the corner's deck for one local code and read it."""
    netlist = check_netlist(netlist, nodes)
    folder = Path(folder) / f"code_{code}"
    deck = measure_deck(netlist, setup["vdd"], setup["unit_ohm"], setup["header"], code, nodes, test_amps,
                        frequency)
    output = treedeck.run_ngspice(deck, folder, "measure")
    return read_measure(output, code, setup["vdd"], test_amps, nodes, folder / "measure.log")


def hold_seconds(corner):
    return HOLD_NS.get(corner, round(path.HOLD * 1e9)) * 1e-9


def run_steps(choice, setup, folder, netlist, steps=STEPS, jobs=2):
    """The path bench's steps with the rows' local trees from the netlist."""
    netlist = check_netlist(netlist, {})
    setup = dict(setup, wiring_farad=path.wiring_farad(choice))
    results = path.run_corner(choice, setup, folder, steps, dc_codes=[], jobs=jobs,
                              hold=hold_seconds(setup["name"]), local={"netlist": netlist, "subckt": SUBCKT})
    return [entry for entry in results if entry["case"] == "step"]


# RESULT FILE
COLUMNS = ["corner", "code", "quantity", "nodes", "value"]


def measure_rows(corner, result):
    names, code = result["names"], str(result["code"])
    rows = [[corner, code, f"ron_l{level}", f"{names[level]} {names[level + 1]}",
             treedeck.number(result["ron"][level], 7)] for level in range(LEVELS)]
    rows += [[corner, code, f"cap_{quantity}", node, treedeck.number(result["cap"][quantity], 7)]
             for quantity, node in cap_nodes(result["code"]).items()]
    nodes = {f"ron_l{level}": f"{names[level]} {names[level + 1]}" for level in range(LEVELS)}
    nodes.update({f"cap_{quantity}": node for quantity, node in cap_nodes(result["code"]).items()})
    rows += [[corner, code, f"{quantity}_{'halved' if quantity.startswith('ron') else 'tenth'}", nodes[quantity],
              treedeck.number(change, 4)] for quantity, change in checks(result)]
    return rows


def step_rows(corner, results):
    rows = []
    for entry in results:
        code = f"{entry['from']}>{entry['to']}"
        rows += [[corner, code, "settle_ns", "out", treedeck.number(entry["settle_ns"], 6)],
                 [corner, code, "settle_to_op_ns", "out", treedeck.number(entry["settle_op_ns"], 6)],
                 [corner, code, "final_error_lsb", "out", treedeck.number(entry["out_lsb"], 4)]]
    return rows


# COMMAND LINE
local_code_option = estimate.whole_number_option("local code", 0, area.ROW_UNITS - 1)


def node_option(text):
    schematic, equals, name = text.partition("=")
    if not equals or not schematic or not name:
        raise argparse.ArgumentTypeError(f"node '{text}' must be SCHEMATIC=NETLIST, as n0_6=n0_6_a")
    return schematic, name


def amps_option(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"test current '{text}' is not a number") from None
    if not (math.isfinite(value) and 0 < value <= 1e-3):
        raise argparse.ArgumentTypeError(f"test current '{text}' must be above 0 and at most 1 mA")
    return value


def print_measures(corner, results):
    print(f"  {'code':>4}  {'ron l0..l3 (kohm)':<31}  cap tap n0 n1 n2 Y T{CENTRE} (fF)")
    for result in results:
        rons = " ".join(f"{value / 1e3:7.2f}" for value in result["ron"])
        caps = " ".join(f"{result['cap'][quantity] * 1e15:6.2f}" for quantity in CAPS)
        print(f"  {result['code']:>4}  {rons}  {caps}")
        print(f"        path {' '.join(result['names'][:LEVELS + 1])};"
              f" largest change halved {max(abs(change) for quantity, change in checks(result)[:LEVELS]):.2%},"
              f" at f/10 {max(abs(change) for quantity, change in checks(result)[LEVELS:]):.2%}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.local_tree")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="netlist holding subckt tree16 (default netlist/tree16.spice)")
    parser.add_argument("--study", action="store_true",
                        help="measure the study's own tree16, written from its leaf model and the choice")
    parser.add_argument("--corner", action="append", required=True, help="study corner (repeat)")
    parser.add_argument("--code", type=local_code_option, action="append",
                        help=f"local code 0 to 15 (repeat; default {', '.join(map(str, CODES))})")
    parser.add_argument("--node", type=node_option, action="append", default=[],
                        help="netlist name of an inner node, as n0_6=n0_6_a (repeat)")
    parser.add_argument("--test-amps", type=amps_option, default=TEST_AMPS,
                        help=f"dc current drawn out of Y (default {TEST_AMPS:g} A)")
    parser.add_argument("--choice", default=str(CHOICE),
                        help="study choice for levels 4 to 7 and the bench's wells and wiring"
                             " (default doc/study/choice.json)")
    parser.add_argument("--no-steps", action="store_true", help="leave out the steps on the path bench")
    parser.add_argument("--no-own", action="store_true", help="leave out each node's own capacitance")
    parser.add_argument("--csv", help="result file (default: none)")
    parser.add_argument("--run-dir", help="folder of the ngspice runs (default: a new temporary folder)")
    options = parser.parse_args(arguments)
    codes = options.code or list(CODES)

    base = Path(options.run_dir or tempfile.mkdtemp(prefix="local_tree."))
    try:
        nodes = node_map(options.node)
        choice = treedeck.read_choice(options.choice) if options.study or not options.no_steps else None
        if options.study:
            base.mkdir(parents=True, exist_ok=True)
            options.netlist = str(base / "study_tree16.spice")
            Path(options.netlist).write_text(study_netlist(choice))
        netlist = check_netlist(options.netlist, nodes)
        setups = {name: treedeck.corner_setup(name) for name in dict.fromkeys(options.corner)}
    except (DeckError, OSError) as error:
        print(f"ladder_study.local_tree: {error}", file=sys.stderr)
        return 1
    print(f"netlist {netlist}, row {ROW} (T0 on t{FIRST_TAP}), test current {options.test_amps:g} A,"
          f" ac at {FREQUENCY:g} Hz, runs in {base}", flush=True)

    # ON-RESISTANCE AND CAPACITANCE
    start = time.monotonic()
    jobs = [(name, code) for name in setups for code in codes]
    try:
        with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
            futures = [pool.submit(measure, netlist, setups[name], code, base / name, nodes, options.test_amps)
                       for name, code in jobs]
            measured = {job: future.result() for job, future in zip(jobs, futures)}
    except DeckError as error:
        print(f"ladder_study.local_tree: {error}", file=sys.stderr)
        return 1
    measure_seconds = time.monotonic() - start
    print(f"ron and capacitance: {len(jobs)} decks, {measure_seconds:.0f} s")

    status = 0
    rows = []
    for name, setup in setups.items():
        print(f"corner {name}: vdd {setup['vdd']:g} V, unit {setup['unit_ohm']:.2f} ohm with wiring")
        results = [measured[(name, code)] for code in codes]
        print_measures(name, results)
        for result in results:
            rows += measure_rows(name, result)
            for quantity, change in failed_checks(result):
                print(f"ladder_study.local_tree: corner {name}, code {result['code']}: {quantity} changes by"
                      f" {change:+.2%} with {'half the current' if quantity.startswith('ron') else 'f/10'},"
                      " over the 1 % check", file=sys.stderr)
                status = 1

    # OWN CAPACITANCE
    if not options.no_own:
        start = time.monotonic()
        jobs = [(name, probe) for name in setups for probe in OWN_NODES]
        try:
            with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
                futures = [pool.submit(own_capacitance, netlist, setups[name], probe, base / name, nodes)
                           for name, probe in jobs]
                owned = {job: future.result() for job, future in zip(jobs, futures)}
        except DeckError as error:
            print(f"ladder_study.local_tree: {error}", file=sys.stderr)
            return 1
        print(f"own capacitance: {len(jobs)} decks, {time.monotonic() - start:.0f} s")
        for name in setups:
            print(f"corner {name}: own capacitance (fF), every other node held at T{CENTRE}")
            for level in range(LEVELS):
                probes = [probe for probe in OWN_NODES
                          if (probe.startswith(f"n{level}_") if level < LEVELS - 1 else probe == "Y")]
                values = [owned[(name, probe)][0] * 1e15 for probe in probes]
                print(f"  level {level} output: {min(values):6.2f} to {max(values):6.2f}")
            print(f"  T13 in the tree: {owned[(name, 'T13')][0] * 1e15:6.2f}")
            for probe in OWN_NODES:
                own, change = owned[(name, probe)]
                rows.append([name, "", f"own_{probe}", probe, treedeck.number(own, 7)])
                if abs(change) >= FREQUENCY_LIMIT:
                    print(f"ladder_study.local_tree: corner {name}: own capacitance of {probe} changes by"
                          f" {change:+.2%} at f/10, over the 1 % check", file=sys.stderr)
                    status = 1

    # STEPS
    step_seconds = {}
    if not options.no_steps:
        for name, setup in setups.items():
            start = time.monotonic()
            try:
                stepped = run_steps(choice, setup, base / name / "steps", netlist)
            except DeckError as error:
                print(f"ladder_study.local_tree: corner {name}: {error}", file=sys.stderr)
                status = 1
                continue
            step_seconds[name] = time.monotonic() - start
            print(f"corner {name}: steps on the path bench, hold {hold_seconds(name) * 1e9:.0f} ns,"
                  f" {step_seconds[name]:.0f} s")
            for entry in stepped:
                print(f"  step {entry['from']:>3} to {entry['to']:>3}: settle {entry['settle_ns']:7.1f} ns"
                      f" ({entry['settle_op_ns']:7.1f} ns to the operating point), final {entry['out_lsb']:+.4f} LSB")
            rows += step_rows(name, stepped)

    if options.csv:
        renamed = [f"{key}={value}" for key, value in nodes.items() if key != value]
        notes = [f"netlist {netlist}, subckt {SUBCKT} on row {ROW}: T0..T15 on t{FIRST_TAP}..t{FIRST_TAP + 15},"
                 f" wells on T{CENTRE}; inner nodes " + (" ".join(renamed) if renamed else "as in the schematic"),
                 "code: the local code (tap T(code)) in ron and cap rows, 'from>to' in global codes in step rows",
                 f"ron_lK: ohm of level K from a {options.test_amps:g} A dc current out of Y, drops taken against"
                 " the operating point without it (level 3 is its three pairs in parallel);"
                 " ron_lK_halved: relative change with half the current",
                 f"cap_NODE: farad, Im(1/V) / (2 pi f) with 1 A ac into the node at {FREQUENCY:g} Hz, quasi-static,"
                 " so it holds what the node reaches through on-gates and the string;"
                 " cap_NODE_tenth: relative change at a tenth of the frequency",
                 f"own_NODE: farad, the node's own capacitance at {OWN_FREQUENCY:g} Hz with every port, select and"
                 f" other node held at T{CENTRE}'s voltage, every gate off",
                 f"ngspice {measure_seconds:.0f} s for ron and cap, up to {MAX_RUNS} runs at once"]
        if not options.no_steps:
            holds = ", ".join(f"{hold} ns at {name}" for name, hold in HOLD_NS.items())
            notes.append(f"settle rows: ladder_study.path's bench with {options.choice} for levels 4 to 7, its local"
                         f" levels from {SUBCKT}, the study's wells and tap wiring; hold {round(path.HOLD * 1e9)} ns,"
                         f" {holds}; ngspice "
                         + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in step_seconds.items()))
        treedeck.write_csv(options.csv, treedeck.command_line("ladder_study.local_tree", arguments), notes,
                           COLUMNS, rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
