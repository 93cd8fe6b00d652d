import numpy as np

from ladder_study import dec_bit_bench

VDD = 1.62
NS = 1e-9
STOP = 54.0
D_EDGES = ((2.0, 1.0), (28.0, 1.0))   # start and length (ns) of D's rise and fall
RISE_MID = 2.5
FALL_MID = 28.5
PLAIN = (1.0, 2.0)                    # delay after D's 50 % and ramp length (ns)


def ramp_points(start_high, edges):
    """Breakpoints (ns, V) of a waveform with straight edges, each given as (start, length)."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for start, length in edges:
        points.append((start, level))
        level = 0.0 if level else VDD
        points.append((start + length, level))
    points.append((STOP, level))
    return points


def output_points(start_high, first, second):
    """An output with (delay, ramp) after D's rise and after its fall.

    A ramp of length r centred on the 50 % crossing has a 10-90 % edge of 0.8 r.
    """
    edges = [(RISE_MID + first[0] - first[1] / 2, first[1]), (FALL_MID + second[0] - second[1] / 2, second[1])]
    return ramp_points(start_high, edges)


def columns(near=None, far=None):
    """Breakpoint lists of every column but time; near and far map s_rise, s_fall, sb_fall, sb_rise to (delay, ramp)."""
    result = {"v(d)": ramp_points(False, D_EDGES)}
    for tree, given in (("near", near or {}), ("far", far or {})):
        timing = {key: given.get(key, PLAIN) for key in ("s_rise", "s_fall", "sb_fall", "sb_rise")}
        result[f"v({tree}_s)"] = output_points(False, timing["s_rise"], timing["s_fall"])
        result[f"v({tree}_sb)"] = output_points(True, timing["sb_fall"], timing["sb_rise"])
    result["v(q)"] = result["v(near_s)"]
    result["v(q_b)"] = result["v(near_sb)"]
    result["idd"] = [(0.0, 0.0), (STOP, 0.0)]
    return result


def text(near=None, far=None, stop=STOP):
    """The bench's wrdata file, sampled at every breakpoint up to stop, which straight edges need no more."""
    found = columns(near, far)
    times = sorted({time for points in found.values() for time, _ in points if time <= stop} | {stop})
    lines = [" ".join(dec_bit_bench.COLUMNS)]
    table = [np.interp(times, *zip(*found[name])) for name in dec_bit_bench.COLUMNS[1:]]
    for index, time in enumerate(times):
        lines.append(" ".join(f"{value:.9e}" for value in [time * NS] + [column[index] for column in table]))
    return "\n".join(lines) + "\n"


def write(path, near=None, far=None, stop=STOP):
    path.write_text(text(near, far, stop))
    return path
