import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

from ladder_study import area, corners, treedeck

CODES = 256
ROWS = CODES // area.ROW_UNITS
JUNCTIONS = ("pw2dn", "ps2nw")
GEOMETRIES = ((100.0, 40.0), (100.0, 400.0))  # (area um^2, perimeter um) of the two probe diodes
FREQUENCY = 1e6
TABLES = Path("build/study/tables")
TECH = "sky130A/libs.tech/magic/sky130A.tech"
GMIN = 1e-15               # the default 1e-12 S adds 1.6 pA at 1.62 V, more than a cold junction passes
WIRE_WIDTH = 0.14          # met2.1


class WellError(Exception):
    pass


def centre_tap(row):
    return area.centre_tap(area.ROW_UNITS * row)


# DECK
# Each centre tap's two well junctions are probed at the tap's ideal voltage
# with two diodes of different perimeter, so that the current and
# capacitance split into a part per um^2 and a part per um.  The p-well's
# anode is the tap and its cathode the deep n-well at vdd; the n-well's
# anode is the substrate and its cathode the tap.
def deck(corner):
    entry = corners.corner(corner)
    vdd = entry["vdd"]
    lsb = vdd / CODES
    lines = [f"Well junctions of the local trees at {corner}", *corners.header(entry),
             f".option gmin={GMIN:g}", f"vdd vdd 0 {vdd!r}"]
    names = []
    for row in range(ROWS):
        volts = centre_tap(row) * lsb
        for junction in JUNCTIONS:
            model = corners.WELL_MODELS[junction]
            for probe, (area_um2, perim_um) in enumerate(GEOMETRIES):
                node = f"t_{junction}_{row}_{probe}"
                lines.append(f"v_{node} {node} 0 dc {volts!r} ac 1")
                anode, cathode = (node, "vdd") if junction == "pw2dn" else ("0", node)
                lines.append(f"d_{node} {anode} {cathode} {model} area={area_um2:g} pj={perim_um:g}")
                names.append(node)
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let i_{node} = i(v_{node})" for node in names]
    lines += [f"print i_{node}" for node in names]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let c_{node} = -imag(i(v_{node}))/(2*pi*{FREQUENCY:g})" for node in names]
    lines += [f"print c_{node}" for node in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def split(first, second):
    """(per um^2, per um) from the two probes' values."""
    (area_a, perim_a), (area_b, perim_b) = GEOMETRIES
    per_um = (second - first) / (perim_b - perim_a)
    return (first - perim_a * per_um) / area_a, per_um


def build_table(corner, output):
    """Current into each centre tap (A) and capacitance (F), per um^2 and per um of each junction."""
    rows = []
    for row in range(ROWS):
        entry = {"tap": centre_tap(row)}
        for junction in JUNCTIONS:
            amps = [corners.read_printed(output, f"i_t_{junction}_{row}_{probe}", corner, WellError)
                    for probe in range(2)]
            farads = [corners.read_printed(output, f"c_t_{junction}_{row}_{probe}", corner, WellError)
                      for probe in range(2)]
            if min(farads) <= 0:
                raise WellError(f"{corner}: {junction} of row {row} has no positive capacitance")
            entry[junction] = dict(zip(("amps_um2", "amps_um"), split(*amps)))
            entry[junction].update(zip(("farad_um2", "farad_um"), split(*farads)))
        rows.append(entry)
    return {"corner": corner, "rows": rows}


def simulate(corner):
    text, _ = deck(corner)
    with tempfile.TemporaryDirectory(prefix=f"wells.{corner}.") as folder:
        try:
            output = treedeck.run_ngspice(text, folder, "wells")
        except treedeck.DeckError as error:
            raise WellError(str(error)) from None
    return build_table(corner, output)


def table_path(folder, corner):
    return Path(folder) / f"wells_{corner}.json"


def read_table(folder, corner):
    path = table_path(folder, corner)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WellError(f"{path}: cannot read the well table ({error}); run python3 -m ladder_study.wells") from None
    rows = data.get("rows") if isinstance(data, dict) else None
    if data.get("corner") != corner or not isinstance(rows, list) or len(rows) != ROWS:
        raise WellError(f"{path}: not the well table of {corner} with {ROWS} rows")
    for row, entry in enumerate(rows):
        if not isinstance(entry, dict) or entry.get("tap") != centre_tap(row):
            raise WellError(f"{path}: row {row} is not at tap {centre_tap(row)}")
        for junction in JUNCTIONS:
            values = entry.get(junction)
            keys = ("amps_um2", "amps_um", "farad_um2", "farad_um")
            if not isinstance(values, dict) or not all(
                    isinstance(values.get(key), (int, float)) and not isinstance(values.get(key), bool)
                    and math.isfinite(values[key]) for key in keys):
                raise WellError(f"{path}: row {row} {junction} needs finite {', '.join(keys)}")
    return data


# LOCAL TREE WELLS
def local_load(choice, table):
    """(current into each centre tap in A, capacitance on it in F), one per row, from the drawn wells."""
    wells = area.local_wells(choice)
    if wells is None:
        return [0.0] * ROWS, [0.0] * ROWS
    sizes = {"pw2dn": area.well_junction(wells["pwell"]), "ps2nw": area.well_junction(wells["nwell"])}
    amps, farads = [], []
    for entry in table["rows"]:
        amps.append(sum(entry[name]["amps_um2"] * sizes[name][0] + entry[name]["amps_um"] * sizes[name][1]
                        for name in JUNCTIONS))
        farads.append(sum(entry[name]["farad_um2"] * sizes[name][0] + entry[name]["farad_um"] * sizes[name][1]
                          for name in JUNCTIONS))
    return amps, farads


# TAP WIRING
# Every tap runs on metal 2 from its unit to the tree band at the row's end.
# Each wire is taken at the mean length, half the row plus half the band,
# with the kit's extraction coefficients for metal 2 to substrate (area and
# fringe).  The sidewall to the neighbouring taps is left out, because the
# string's slow modes move neighbouring taps together.
def metal_farad_per_um(number=2, width=WIRE_WIDTH, space=None):
    """Metal-to-substrate capacitance of a wire on metal number, per um (F), and to both neighbours at space."""
    path = Path(corners.pdk_root(), TECH)
    try:
        text = path.read_text()
    except OSError as error:
        raise WellError(f"cannot read {path} ({error.strerror})") from None
    section = re.search(r"^extract\b", text, re.M)
    if section is None:
        raise WellError(f"{path} has no extract section")
    extract = text[section.start():]
    keys = ("defaultareacap", "defaultperimeter") + (("defaultsidewall",) if space is not None else ())
    values = {}
    for key in keys:
        found = re.search(rf"^\s*{key}\s+allm{number}\s+metal{number}\s+([0-9.]+)(?:\s+([0-9.]+))?", extract, re.M)
        if found is None:
            raise WellError(f"{path} has no {key} for metal{number} in its extract section")
        values[key] = (float(found[1]), float(found[2]) if found[2] else 0.0)
    attofarad = values["defaultareacap"][0] * width + 2 * values["defaultperimeter"][0]
    if space is not None:
        # Magic's sidewall coupling is its coefficient over the spacing plus the offset
        coupling, offset = values["defaultsidewall"]
        attofarad += 2 * coupling / (space + offset)
    return attofarad * 1e-18


def metal2_farad_per_um():
    return metal_farad_per_um(2)


def wire_farad(choice):
    """Estimated wiring capacitance of one tap, in F."""
    wells = area.local_wells(choice)
    band = wells["band_um"] if wells is not None else area.beside_row(choice)["band_um"]
    return (area.ROW_WIDTH / 2 + band / 2) * metal2_farad_per_um()


# COMMAND LINE
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.wells",
                                     description="Well junction tables of the local trees' centre taps.")
    parser.add_argument("--corner", action="append", choices=[entry["name"] for entry in corners.CORNERS])
    parser.add_argument("--tables", default=str(TABLES))
    options = parser.parse_args(arguments)
    status = 0
    for corner in options.corner or [entry["name"] for entry in corners.CORNERS]:
        try:
            table = simulate(corner)
        except (WellError, corners.CornerError) as error:
            print(f"wells: {error}", file=sys.stderr)
            status = 1
            continue
        path = table_path(options.tables, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(table, indent=1) + "\n")
        middle = table["rows"][ROWS // 2]
        print(f"{corner:9s} tap {middle['tap']}: pw2dn {middle['pw2dn']['farad_um2'] * 1e15:.3f} fF/um2"
              f" {middle['pw2dn']['farad_um'] * 1e15:.3f} fF/um, ps2nw {middle['ps2nw']['farad_um2'] * 1e15:.3f}"
              f" fF/um2 {middle['ps2nw']['farad_um'] * 1e15:.3f} fF/um -> {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
