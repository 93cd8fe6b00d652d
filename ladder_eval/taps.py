import os
import sys

import numpy as np

TAPS = 257  # tap 0 is VREFL, tap 256 is VREFH
HEADER = ["tap", "volts"]


class PlacedError(Exception):
    """An input fault at a file and line, printed as path:line: reason."""

    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}")
        self.path = path
        self.line = line
        self.reason = reason


class TapError(PlacedError):
    pass


def read_bytes(path, error):
    """The bytes of a file, or error(path, 1, reason) when it cannot be read."""
    try:
        with open(path, "rb") as stream:
            return stream.read()
    except OSError as failure:
        raise error(path, 1, f"cannot read ({failure.strerror})") from None


def line_of(tap):
    return tap + 2


def _text(path, line, raw):
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError:
        raise TapError(path, line, "line is not ASCII text") from None


def field_number(path, line, field, name, error=TapError):
    try:
        value = float(field)
    except ValueError:
        raise error(path, line, f"{name} '{field}' is not a number") from None
    if not np.isfinite(value):
        raise error(path, line, f"{name} '{field}' is not finite")
    return value


def read_taps(path):
    """The 257 tap voltages that wrdata wrote from a plot with scale tap and vector volts."""
    path = os.fspath(path)
    data = read_bytes(path, TapError)

    lines = data.split(b"\n")
    if lines[-1] == b"":
        lines.pop()
    if not lines:
        raise TapError(path, 1, "file is empty, header 'tap volts' missing")

    # HEADER
    header = _text(path, 1, lines[0]).split()
    if header != HEADER:
        found = " ".join(header)[:40]
        raise TapError(path, 1, f"header must be 'tap volts', found '{found}'")

    # DATA ROWS
    volts = np.empty(TAPS)
    for tap, raw in enumerate(lines[1:]):
        line = line_of(tap)
        if tap >= TAPS:
            raise TapError(path, line, f"more than {TAPS} data rows (taps 0 to {TAPS - 1})")
        fields = _text(path, line, raw).split()
        if not fields:
            raise TapError(path, line, "blank line")
        if len(fields) != 2:
            raise TapError(path, line, f"expected 2 fields (tap and volts), found {len(fields)}")
        index = field_number(path, line, fields[0], "tap index")
        value = field_number(path, line, fields[1], "voltage")
        if index != tap:
            raise TapError(path, line, f"tap index {fields[0]} on the row of tap {tap}")
        volts[tap] = value

    rows = len(lines) - 1
    if rows < TAPS:
        raise TapError(path, len(lines),
                       f"file ends after {rows} data rows, expected {TAPS} (taps 0 to {TAPS - 1})")

    # SENSE
    if not volts[255] > volts[0]:
        raise TapError(path, line_of(255),
                       f"tap 255 ({volts[255]:.6g} V) is not above tap 0 ({volts[0]:.6g} V)")
    if not volts[256] > volts[255]:
        raise TapError(path, line_of(256),
                       f"tap 256 ({volts[256]:.6g} V) is not above tap 255 ({volts[255]:.6g} V)")
    return volts


def run(name, figures, arguments=None):
    """Print the figures of one taps file as 'name = value' lines and return the exit status.

    figures(path, volts) returns (name, value) pairs or raises TapError. Nothing
    is printed on stdout unless every figure was computed.
    """
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    program = f"ladder_eval.{name}"
    if len(arguments) > 1:
        print(f"usage: python3 -m {program} [taps.txt]", file=sys.stderr)
        return 2

    if arguments:
        path = arguments[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            print(f"{program}: SIGNOFF_DIR is not set and no taps file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "taps.txt")

    try:
        results = list(figures(path, read_taps(path)))
    except TapError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for label, value in results:
        print(f"{label} = {value:.9g}")
    return 0
