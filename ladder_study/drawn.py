import functools
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ladder_eval.taps import PlacedError, read_bytes
from ladder_study import corners, leaves

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ROOT / "leaf"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
UNIT_UM = 0.005            # Magic internal unit of the leaves (magscale 1 2)
PORTS = leaves.PORTS.split()
FETS = {leaves.NFET: ("wn", "ln", "A0"), leaves.PFET: ("wp", "lp", "A1")}   # width, length, body net
FET_KEYS = ("w", "l", "ad", "as", "pd", "ps")
PROBE_UM2 = 100.0
PROBE_FREQUENCY = 1e6

# DRAWN SORTED PAIRS
# Each spec of the global tree and the leaf drawn for it, built alone as pair_LEAF.
DRAWN = {"sorted_4_8_0.15_0.18": "mux2_sorted",
         "sorted_4_8_0.15_0.25": "mux2_sorted_lp25",
         "sorted_2_4_0.15_0.18": "mux2_sorted_half"}


class DrawnError(PlacedError):
    pass


def drawn_leaf(spec):
    name = leaves.spec_name(spec)
    if name not in DRAWN:
        raise DrawnError("spec", 1, f"no drawn leaf stands for {name} (drawn: {', '.join(DRAWN)})")
    return DRAWN[name]


def net_of(node):
    """Net of an extracted node: Magic names a port's pieces PORT__labelNxtM."""
    return node.split("__")[0].upper()


# EXTRACTED NETLIST
def _logical_lines(path, text):
    """(line number, text) of each statement, continuations joined and comments left out."""
    statements = []
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise DrawnError(path, number, "continuation line with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + stripped[1:].strip())
            continue
        statements.append((number, stripped))
    return statements


def _value(path, number, field, name):
    try:
        value = float(field)
    except ValueError:
        raise DrawnError(path, number, f"{name} '{field}' is not a number") from None
    if not math.isfinite(value):
        raise DrawnError(path, number, f"{name} '{field}' is not finite")
    return value


def _fet(path, number, fields):
    if len(fields) < 6 or fields[5] not in FETS:
        raise DrawnError(path, number, f"instance '{fields[0]}' is not a kit nfet or pfet with 4 terminals")
    values = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or key.lower() not in FET_KEYS or key.lower() in values:
            raise DrawnError(path, number, f"device parameter '{field}' is not one of {', '.join(FET_KEYS)}")
        values[key.lower()] = _value(path, number, text, key)
    if "w" not in values or "l" not in values:
        raise DrawnError(path, number, f"device '{fields[0]}' has no w or l")
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], **values}


def read_netlist(path):
    """The one flat .subckt of an extracted netlist: name, ports, statements, devices, R and C."""
    path = os.fspath(path)
    data = read_bytes(path, DrawnError)
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise DrawnError(path, 1, "file is not ASCII text") from None

    found = None
    closed = False
    for number, line in _logical_lines(path, text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if found is not None:
                raise DrawnError(path, number, f"second .subckt '{fields[1] if len(fields) > 1 else ''}', "
                                 "one flat subcircuit expected")
            if len(fields) < 2:
                raise DrawnError(path, number, ".subckt has no name")
            found = {"name": fields[1], "ports": fields[2:], "line": number, "body": [],
                     "devices": [], "resistors": [], "capacitors": []}
            continue
        if word == ".end":
            if found is not None and not closed:
                raise DrawnError(path, found["line"], f".subckt {found['name']} has no .ends")
            break
        if found is None or closed:
            raise DrawnError(path, number, f"'{line[:40]}' lies outside the .subckt")
        if word == ".ends":
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != found["name"]):
                raise DrawnError(path, number, f"'{line[:40]}' does not close .subckt {found['name']}")
            closed = True
            continue

        kind = word[0]
        if kind == "x":
            found["devices"].append(_fet(path, number, fields))
        elif kind in "rc":
            if len(fields) != 4:
                raise DrawnError(path, number, f"'{fields[0]}' needs two nodes and a value, found {len(fields) - 1} fields")
            value = _value(path, number, fields[3], fields[0])
            if value <= 0:
                raise DrawnError(path, number, f"'{fields[0]}' value {value:g} is not positive")
            found["resistors" if kind == "r" else "capacitors"].append((fields[1], fields[2], value))
        else:
            raise DrawnError(path, number, f"'{line[:40]}' is not a kit device, resistor or capacitor")
        found["body"].append(line)

    if found is None:
        raise DrawnError(path, 1, "no .subckt")
    if not closed:
        raise DrawnError(path, found["line"], f".subckt {found['name']} has no .ends")
    if [port.upper() for port in found["ports"]] != [port.upper() for port in PORTS]:
        raise DrawnError(path, found["line"], f"ports must be {' '.join(PORTS).upper()} in this order, "
                         f"found {' '.join(found['ports'])}")
    return found


def check_netlist(path, netlist, spec):
    """The netlist is the drawn pair of spec: its name, nets and devices."""
    leaf = drawn_leaf(spec)
    line = netlist["line"]
    if netlist["name"] != f"pair_{leaf}":
        raise DrawnError(path, line, f".subckt {netlist['name']} is not pair_{leaf}, "
                         f"the drawn leaf of {leaves.spec_name(spec)}")
    ports = {port.upper() for port in PORTS}
    used = set()
    for device in netlist["devices"]:
        used.update(net_of(node) for node in device["nodes"])
    for first, second, _ in netlist["resistors"] + netlist["capacitors"]:
        used.update((net_of(first), net_of(second)))
    if used - ports:
        raise DrawnError(path, line, f"nets {', '.join(sorted(used - ports))} belong to no port")
    if ports - used:
        raise DrawnError(path, line, f"ports {', '.join(sorted(ports - used))} reach nothing")

    # each gate holds wn of nfet and wp of pfet, bodies on the inputs
    for model, (width, length, body) in FETS.items():
        devices = [device for device in netlist["devices"] if device["model"] == model]
        total = sum(device["w"] for device in devices)
        if abs(total - 2 * spec[width]) > 1e-6:
            raise DrawnError(path, line, f"{model} widths sum to {total:g} um, 2 x {width} = {2 * spec[width]:g} expected")
        for device in devices:
            if abs(device["l"] - spec[length]) > 1e-6:
                raise DrawnError(path, line, f"{device['name']} has l = {device['l']:g}, {length} = {spec[length]:g} expected")
            if net_of(device["nodes"][3]) != body:
                raise DrawnError(path, line, f"{device['name']} has its body on {net_of(device['nodes'][3])}, not {body}")


def net_farads(netlist, first, second=None):
    """Sum of the extracted capacitors between two nets, or from one net to every other net."""
    total = 0.0
    for node_a, node_b, farads in netlist["capacitors"]:
        nets = {net_of(node_a), net_of(node_b)}
        if first.upper() in nets and (second is None or second.upper() in nets) and len(nets) == 2:
            total += farads
    return total


# DRAWN WELLS
def mag_box(path, key):
    """(x, y) in um of a box property 'string KEY x0 y0 x1 y1' of a leaf's .mag."""
    path = os.fspath(path)
    data = read_bytes(path, DrawnError)
    text = data.decode("ascii", errors="replace")
    found = [(text.count("\n", 0, match.start()) + 1, match[1])
             for match in re.finditer(rf"^string {key} (.*)$", text, re.M)]
    if len(found) != 1:
        raise DrawnError(path, 1, f"property {key} is set {len(found)} times, once expected")
    number, value = found[0]
    fields = value.split()
    if len(fields) != 4 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
        raise DrawnError(path, number, f"property {key} '{value[:40]}' is not four whole numbers")
    x0, y0, x1, y1 = map(int, fields)
    if x1 <= x0 or y1 <= y0:
        raise DrawnError(path, number, f"property {key} '{value}' is not a box")
    return (x1 - x0) * UNIT_UM, (y1 - y0) * UNIT_UM


def drawn_wells(leaf, folder=LEAVES):
    """The p-well hole and n-well of a drawn leaf, each (x, y) in um."""
    path = Path(folder) / f"{leaf}.mag"
    return {"pw2dn": mag_box(path, "hole"), "ps2nw": mag_box(path, "nwell")}


@functools.lru_cache(maxsize=None)
def magic_farad_um2():
    """Magic's area capacitance of the p-well over deep n-well and of the n-well, F/um^2."""
    path = Path(corners.pdk_root(), TECH)
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawnError(path, 1, f"cannot read ({error.strerror})") from None
    section = re.search(r"^extract\b", text, re.M)
    if section is None:
        raise DrawnError(path, 1, "no extract section")
    values = {}
    for junction, pattern in (("pw2dn", r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell"),
                              ("ps2nw", r"defaultareacap\s+nwell\s+well\s+dnwell\s+dwell")):
        match = re.search(rf"^\s*{pattern}\s+([0-9.]+)\s*$", text[section.start():], re.M)
        if match is None:
            raise DrawnError(path, 1, f"no well area capacitance for {junction} in the extract section")
        values[junction] = float(match[1]) * 1e-18
    return values


# Each kit well diode's area capacitance is probed at zero bias at the
# corner's process and temperature, which is its largest.  The study's worst
# capacitance lies at the low reverse bias end, so the share of the area left
# to the diode is right there and a little high at larger reverse bias.
def junction_deck(corner):
    lines = [f"Well junctions at zero bias, {corner['name']}", *corners.header(corner)]
    for junction in corners.WELL_MODELS:
        lines += [f"v_{junction} a_{junction} 0 dc 0 ac 1",
                  f"d_{junction} a_{junction} 0 {corners.WELL_MODELS[junction]} area={PROBE_UM2:g} pj=0"]
    lines += [".control", "set num_threads=1", "set numdgt=9", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    for junction in corners.WELL_MODELS:
        lines.append(f"let c_{junction} = -imag(i(v_{junction}))/(2*pi*{PROBE_FREQUENCY:g})/{PROBE_UM2:g}")
        lines.append(f"print c_{junction}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def _junction_farad_um2(name):
    corner = corners.corner(name)
    with tempfile.TemporaryDirectory(prefix=f"junctions.{name}.") as folder:
        Path(folder, "junctions.sp").write_text(junction_deck(corner))
        try:
            result = subprocess.run(["ngspice", "-b", "junctions.sp"], cwd=folder, capture_output=True,
                                    text=True, check=False, timeout=300)
        except FileNotFoundError:
            raise DrawnError("ngspice", 1, "ngspice is not on the path") from None
    where = f"junction deck ({name})"
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise DrawnError(where, 1, f"ngspice failed ({result.returncode}): {(result.stdout + result.stderr)[-300:]}")
    values = {}
    for junction in corners.WELL_MODELS:
        value = corners.read_printed(result.stdout, f"c_{junction}", where)
        if value <= 0:
            raise DrawnError(where, 1, f"{junction} area capacitance {value:g} F/um^2 is not positive")
        values[junction] = value
    return values


def junction_farad_um2(corner):
    """Area capacitance of each kit well diode at zero bias at the corner, F/um^2."""
    return dict(_junction_farad_um2(corner["name"]))


def well_diodes(wells, magic, kit):
    """Kit diodes to add to an extracted pair: each well's perimeter and the area that Magic leaves out.

    wells maps pw2dn and ps2nw to (x, y) um, magic and kit to area capacitance in F/um^2.
    """
    diodes = []
    for name, junction, anode, cathode in (("d_pwell_a0", "pw2dn", "A0", "VDD"), ("d_nwell_a1", "ps2nw", "VSS", "A1")):
        x, y = wells[junction]
        share = max(0.0, 1.0 - magic[junction] / kit[junction])
        diodes.append({"name": name, "junction": junction, "anode": anode, "cathode": cathode,
                       "drawn_um2": x * y, "area": x * y * share, "perim": 2 * (x + y)})
    return diodes


def leaf_subckt(path, spec, corner, name="leaf"):
    """The extracted pair of spec as .subckt name, with the kit well diodes, and its diodes."""
    netlist = read_netlist(path)
    check_netlist(path, netlist, spec)
    leaf = drawn_leaf(spec)
    diodes = well_diodes(drawn_wells(leaf), magic_farad_um2(), junction_farad_um2(corner))
    lines = [f".subckt {name} {' '.join(netlist['ports'])}", f"* {netlist['name']} from {path}", *netlist["body"]]
    lines += [leaves.well_line(diode["name"], diode["anode"], diode["cathode"],
                               corners.WELL_MODELS[diode["junction"]], diode["area"], diode["perim"])
              for diode in diodes]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", {"netlist": os.fspath(path), "subckt": netlist["name"], "diodes": diodes,
                                     "a0_vdd_farad": net_farads(netlist, "A0", "VDD"),
                                     "a1_vss_farad": net_farads(netlist, "A1", "VSS")}
