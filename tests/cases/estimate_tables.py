import json
from pathlib import Path

import numpy as np

from ladder_study import estimate

UNITS = {"typical": 506.57, "high": 600.26, "low": 426.48}  # ohm, kit unit alone
CAPS = {"a_on": 4e-15, "a_off": 2e-15, "y": 10e-15}


def no_leak(level, side):
    return 0.0, 0.0, 0.0


def table(spec, corner, ron=1000.0, caps=CAPS, leak=no_leak, levels=range(8)):
    """A gate table of the gate helper's format, with constant or given figures.

    ron: ohms, or a function of the signal voltage.
    leak: function of (level, side) giving constant (i_a0, i_a1, i_y) in A.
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
    return result


def name(spec, corner):
    return f"{estimate.spec_label(spec)}_{corner}.json"


def write(folder, spec, corner, **options):
    path = Path(folder) / name(spec, corner)
    path.write_text(json.dumps(table(spec, corner, **options)))
    return path


def write_corners(folder, spec, corners=None, **options):
    for corner in corners or estimate.CORNER_NAMES:
        write(folder, spec, corner, **options)


def uniform(spec, count=1):
    return [{"spec": dict(spec), "count": count} for _ in range(8)]
