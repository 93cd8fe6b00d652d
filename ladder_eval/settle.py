import os

import numpy as np

FINAL_WINDOW = 100e-9  # the final value is the mean of the last 100 ns of the hold
BAND_LSB = 0.5


class SettleError(Exception):
    pass


# TRANSIENT FILE
def read_transient(path, column="v(out)"):
    """Time and one vector of an ngspice wrdata file written with wr_vecnames."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise SettleError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise SettleError(f"{path}: file is not ASCII text") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SettleError(f"{path}: file is empty, header with '{column}' missing")

    # HEADER
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise SettleError(f"{path}:1: first column must be 'time', found '{lines[0].strip()[:40]}'")
    matches = [index for index, name in enumerate(header) if name == column.lower()]
    if len(matches) != 1:
        found = "no" if not matches else f"{len(matches)}"
        raise SettleError(f"{path}:1: {found} column named '{column}' in the header")
    value_column = matches[0]

    # Without wr_singlescale every vector follows its own copy of the scale.
    time_column = max(index for index in range(value_column) if header[index] == "time")

    # DATA ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SettleError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            values = [float(fields[time_column]), float(fields[value_column])]
        except ValueError:
            raise SettleError(f"{path}:{number}: field is not a number") from None
        rows.append(values)
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} data rows, a transient needs at least 2")

    table = np.array(rows)
    try:
        check_waveform(table[:, 0], table[:, 1])
    except SettleError as error:
        raise SettleError(f"{path}: {error}") from None
    return table[:, 0], table[:, 1]


def check_waveform(time, out):
    if time.ndim != 1 or time.shape != out.shape:
        raise SettleError("time and out must be one-dimensional and of equal length")
    if time.size < 2:
        raise SettleError("a waveform needs at least 2 points")
    bad = np.flatnonzero(~np.isfinite(time) | ~np.isfinite(out))
    if bad.size:
        raise SettleError(f"point {bad[0]} is not finite (time {time[bad[0]]}, out {out[bad[0]]})")
    steps = np.diff(time)
    if np.any(steps <= 0):
        point = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise SettleError(f"time is not increasing at point {point} ({time[point - 1]} then {time[point]})")


# SETTLING
def final_value(time, out, hold_end):
    """Time average of out over the last FINAL_WINDOW before hold_end."""
    start = hold_end - FINAL_WINDOW
    inside = (time > start) & (time < hold_end)
    grid = np.concatenate(([start], time[inside], [hold_end]))
    values = np.interp(grid, time, out)
    area = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return area / FINAL_WINDOW


def settle_ns(time, out, edge_time, hold_end, lsb, final=None):
    """Nanoseconds from edge_time to the last exit of OUT from +-0.5 LSB of its final value.

    The final value is the mean of the last 100 ns of the hold unless given.
    A waveform still outside the band at hold_end never settled, and reports
    the hold (hold_end - edge_time) plus 1 ns, so that it fails any limit
    below the hold.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    check_waveform(time, out)
    if not (np.isfinite(lsb) and lsb > 0):
        raise SettleError(f"lsb must be positive, found {lsb}")
    if not (np.isfinite(edge_time) and np.isfinite(hold_end)):
        raise SettleError("edge_time and hold_end must be finite")
    if not time[0] <= edge_time:
        raise SettleError(f"edge at {edge_time} s lies before the waveform starts ({time[0]} s)")
    if not hold_end <= time[-1]:
        raise SettleError(f"hold ends at {hold_end} s, after the waveform ends ({time[-1]} s)")
    if not hold_end - FINAL_WINDOW >= edge_time:
        raise SettleError(f"hold from {edge_time} s to {hold_end} s is shorter than the final window")

    hold_ns = (hold_end - edge_time) * 1e9
    if final is None:
        final = final_value(time, out, hold_end)
    elif not np.isfinite(final):
        raise SettleError(f"final value must be finite, found {final}")
    half_band = BAND_LSB * lsb

    # Cut the waveform at edge_time and hold_end by interpolation.
    inside = (time > edge_time) & (time < hold_end)
    grid = np.concatenate(([edge_time], time[inside], [hold_end]))
    error = np.interp(grid, time, out) - final

    outside = np.flatnonzero(np.abs(error) > half_band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == grid.size - 1:
        return hold_ns + 1.0

    # LAST EXIT
    # The exit is interpolated between the last point outside the band and the next one.
    before, after = error[last], error[last + 1]
    edge = np.copysign(half_band, before)
    fraction = (before - edge) / (before - after)
    exit_time = grid[last] + fraction * (grid[last + 1] - grid[last])
    return (exit_time - edge_time) * 1e9
