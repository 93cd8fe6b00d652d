import functools
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

# STUDY CORNERS
# res is the corner of the string's resistors, which the kit pairs with the
# transistor process named in RESISTOR_PROCESS when the unit is simulated.
CORNERS = [
    {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.8, "res": "typical"},
    {"name": "ss", "process": "ss", "temp": 125.0, "vdd": 1.62, "res": "high"},
    {"name": "ff", "process": "ff", "temp": -40.0, "vdd": 1.98, "res": "low"},
    {"name": "ss_cold", "process": "ss", "temp": -40.0, "vdd": 1.62, "res": "high"},
    {"name": "ff_hot", "process": "ff", "temp": 125.0, "vdd": 1.62, "res": "high"},
    {"name": "tt_cold", "process": "tt", "temp": -40.0, "vdd": 1.62, "res": "typical"},
    {"name": "ss_rlow", "process": "ss", "temp": 125.0, "vdd": 1.62, "res": "low"},
    {"name": "ff_rhigh", "process": "ff", "temp": -40.0, "vdd": 1.98, "res": "high"},
]

RESISTOR_PROCESS = {"typical": "tt", "high": "ss", "low": "ff"}
RESISTOR_FILES = {"typical": "nom", "high": "high", "low": "low"}
UNIT_MODEL = "sky130_fd_pr__res_high_po_2p85"
UNIT_LENGTH = 3.19
UNIT_VOLTS = 1.8 / 256
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class CornerError(Exception):
    pass


def corner(name):
    """The corner dict of the given name."""
    for entry in CORNERS:
        if entry["name"] == name:
            return dict(entry)
    known = ", ".join(entry["name"] for entry in CORNERS)
    raise CornerError(f"no study corner '{name}' (known: {known})")


def _entry(value):
    return corner(value) if isinstance(value, str) else value


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the sky130 models cannot be found")
    library = Path(root, LIBRARY)
    if not library.is_file():
        raise CornerError(f"PDK_ROOT is {root}, but {library} does not exist")
    return root


def header(entry):
    """ngspice lines loading the transistor and well diode models and temperature of a corner."""
    entry = _entry(entry)
    return [f".lib {pdk_root()}/{LIBRARY} {entry['process']}", *well_diode_lines(entry),
            f".temp {entry['temp']:g}"]


# WELL DIODES
# The n-well to substrate (ps2nw) and isolated p-well to deep n-well (pw2dn)
# junctions use the kit's models without series resistance from its ngspice
# parasitics library.  The combined library that loads the transistors has
# neither, and their junction multipliers live in the ngspice library's
# corner files, from which they are read as written.  The models take area in
# um^2 and pj in um.
WELL_MODELS = {"ps2nw": "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor",
               "pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"}
NGSPICE = "sky130A/libs.tech/ngspice"


def _read_kit(path):
    try:
        return path.read_text()
    except OSError as error:
        raise CornerError(f"cannot read {path} ({error.strerror})") from None


def well_diode_lines(entry):
    """.param and .include lines of the two well diode models at the corner's process."""
    entry = _entry(entry)
    folder = Path(pdk_root(), NGSPICE)
    corner_file = folder / "corners" / entry["process"] / "nonfet.spice"
    text = _read_kit(corner_file)
    lines = []
    for junction, model in WELL_MODELS.items():
        for part in ("ajunction", "pjunction"):
            name = f"sky130_fd_pr__model__parasitic__diode_{junction}__{part}_mult"
            found = re.findall(rf"^\+\s*{name}\s*=\s*([^\s;]+)", text, re.M)
            if len(found) != 1:
                raise CornerError(f"{corner_file} sets {name} {len(found)} times, once expected")
            lines.append(f".param {name} = {finite(found[0], name, corner_file)!r}")
        model_file = folder / "parasitics" / f"{model}.model.spice"
        if not re.search(rf"^\.model\s+{model}\s+d\b", _read_kit(model_file), re.M):
            raise CornerError(f"{model_file} holds no diode model {model}")
        lines.append(f".include {model_file}")
    return lines


def lsb(entry):
    return _entry(entry)["vdd"] / 256


# RESISTOR MODELS
# The kit's process sections all load typical resistors, and its resistor
# corners come only with typical transistors.  The section of the resistor
# corner's process is therefore written out with the resistor and capacitor
# parameter files swapped, as signoff loads its corners.
def resistor_models(res):
    if res not in RESISTOR_PROCESS:
        raise CornerError(f"resistor corner '{res}' is not one of {', '.join(RESISTOR_PROCESS)}")
    library = Path(pdk_root(), LIBRARY)
    process = RESISTOR_PROCESS[res]
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if found is None:
        raise CornerError(f"{library} has no section {process}")
    files = RESISTOR_FILES[res]
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            name = words[1]
            if res != "typical":
                name = name.replace("res_nom", f"res_{files}").replace("cap_nom", f"cap_{files}")
                name = name.replace("res_typical__cap_typical", f"res_{files}__cap_{files}")
            path = library.parent / name
            if not path.is_file():
                raise CornerError(f"{path} (section {process}, resistor corner {res}) does not exist")
            lines.append(f".include {path}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def unit_deck(entry, length=UNIT_LENGTH):
    entry = _entry(entry)
    return "\n".join([
        f"Kit unit at resistor corner {entry['res']}, {entry['temp']:g} C",
        *resistor_models(entry["res"]),
        f".temp {entry['temp']:g}",
        f"va a 0 {UNIT_VOLTS!r}",
        f"x1 a 0 0 {UNIT_MODEL} l={length:g}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let unit_ohm = -v(a)/i(va)",
        "print unit_ohm",
        ".endc",
        ".end",
    ]) + "\n"


def read_printed(text, name, where, error=CornerError):
    """The one value that ngspice printed as 'name = value', raising error otherwise."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise error(f"{where}: expected one '{name} = ' line from ngspice, found {len(values)}")
    return finite(values[0], name, where, error)


def finite(text, name, where, error=CornerError):
    """The finite number that text holds, raising error otherwise."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} '{text}' is not finite")
    return value


def read_unit(text, where):
    value = read_printed(text, "unit_ohm", where)
    if value <= 0:
        raise CornerError(f"{where}: unit_ohm {value:g} is not a positive resistance")
    return value


@functools.lru_cache(maxsize=None)
def _unit_ohm(res, temp, length):
    deck = unit_deck({"name": "unit", "res": res, "temp": temp}, length)
    with tempfile.TemporaryDirectory(prefix="unit_ohm.") as folder:
        Path(folder, "unit.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True,
                                    text=True, check=False, timeout=300)
        except FileNotFoundError:
            raise CornerError("ngspice is not on the path") from None
    where = f"unit deck ({res}, {temp:g} C)"
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise CornerError(f"{where}: ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_unit(result.stdout, where)


def unit_ohm(entry, length=UNIT_LENGTH):
    """Ohms of one kit unit at the corner's resistors and temperature (no wiring)."""
    entry = _entry(entry)
    if not (isinstance(length, (int, float)) and math.isfinite(length) and length > 0):
        raise CornerError(f"unit length {length!r} is not a positive number of um")
    return _unit_ohm(entry["res"], float(entry["temp"]), float(length))
