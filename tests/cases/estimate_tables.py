import json
from pathlib import Path

import numpy as np

from ladder_study import estimate

UNITS = {"typical": 506.57, "high": 600.26, "low": 426.48}  # ohm, kit unit alone
CAPS = {"a_on": 4e-15, "a_off": 2e-15, "y": 10e-15}


def no_leak(level, side):
    return 0.0, 0.0, 0.0


def table(spec, corner, ron=1000.0, caps=CAPS, leak=no_leak, levels=range(8), well=0.0, ron_sides=None):
    """A gate table of the gate helper's format, with constant or given figures.

    ron: ohms, or a function of the signal voltage.
    leak: function of (level, side) giving constant (i_a0, i_a1, i_y) in A.
    well: a row leaf's current into its wells (i_w) in A at every level, or a function of the side.
    ron_sides: (low, high) ohms of a sorted leaf at every level.
    """
    entry = estimate.CORNERS[estimate.CORNER_NAMES.index(corner)]
    vdd = entry["vdd"]
    lsb = vdd / 256
    volts = np.linspace(0.0, vdd, 33)
    ohms = ron(volts) if callable(ron) else np.full(volts.size, float(ron))
    result = {
        "spec": dict(spec),
        "corner": dict(entry),
        "unit_ohm": UNITS[entry["res"]],
        "ron": {"volts": volts.tolist(), "ohms": list(map(float, ohms))},
        "peak_ron": {"ohms": float(max(ohms)), "volts": float(volts[int(np.argmax(ohms))])},
        "leak": {},
        "cap": dict(caps),
    }
    for level in levels:
        points = (np.arange(256 - 2 ** level + 1) * lsb).tolist()
        result["leak"][str(level)] = {}
        for side in ("low", "high"):
            currents = leak(level, side)
            result["leak"][str(level)][side] = {
                "volts": points, **{name: [float(value)] * len(points)
                                    for name, value in zip(("i_a0", "i_a1", "i_y"), currents)}}
            if spec["kind"] == "row":
                value = well(side) if callable(well) else well
                result["leak"][str(level)][side]["i_w"] = [float(value)] * len(points)
    if ron_sides is not None:
        result["ron_levels"] = {str(level): {side: [float(value)] * volts.size
                                             for side, value in zip(("low", "high"), ron_sides)}
                                for level in levels}
    return result


def name(spec, corner):
    return f"{estimate.spec_label(spec)}_{corner}.json"


def write(folder, spec, corner, **options):
    """The gate table, and a well table without currents or capacitance unless one is there."""
    path = Path(folder) / name(spec, corner)
    path.write_text(json.dumps(table(spec, corner, **options)))
    if not (Path(folder) / f"wells_{corner}.json").exists():
        write_wells(folder, corner)
    return path


def write_corners(folder, spec, corners=None, **options):
    for corner in corners or estimate.CORNER_NAMES:
        write(folder, spec, corner, **options)


def write_wells(folder, corner, amps_um2=0.0, farad_um2=0.0):
    """A well table of the wells helper's format, per um^2 only."""
    rows = [{"tap": 16 * row + 8,
             **{junction: {"amps_um2": amps_um2, "amps_um": 0.0, "farad_um2": farad_um2, "farad_um": 0.0}
                for junction in ("pw2dn", "ps2nw")}} for row in range(16)]
    path = Path(folder) / f"wells_{corner}.json"
    path.write_text(json.dumps({"corner": corner, "rows": rows}))
    return path


def uniform(spec, count=1):
    return [{"spec": dict(spec), "count": count} for _ in range(8)]
