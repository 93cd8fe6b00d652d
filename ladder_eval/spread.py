import sys

import numpy as np

from ladder_eval import taps

UNITS = 256
ROW = 16


def unit_drops(volts):
    """Drop across unit j (between taps j and j + 1) for j = 0 to 255."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (UNITS + 1,):
        raise ValueError(f"need {UNITS + 1} tap voltages, got shape {volts.shape}")
    return np.diff(volts)


def groups():
    """Masks of the units that share one wiring offset in the extracted layout.

    Even units are upright (about 10.65 ohm of contacts), odd units turned
    (about 5.80 ohm), and the odd units 16 r + 15 for r < 15 also carry a
    strap of 0.47 to 1.64 ohm. Unit 255 ends the string and has no strap.
    """
    unit = np.arange(UNITS)
    even = unit % 2 == 0
    row_end = (unit % ROW == ROW - 1) & (unit < UNITS - 1)
    return [even, ~even & ~row_end, row_end]


def unit_sigma_pct(volts):
    """Relative spread (sample sigma, percent) of the unit drops of one mismatch sample.

    It checks the sizing's sigma_e (0.999 %) with a second simulation, on the
    extracted string instead of a single unit.

    Each group is divided by its own mean to take out the systematic wiring
    offsets. The figure is the spread of unit plus wiring, and the wiring carries
    no mismatch, so it reads slightly under the device sigma (about 1.6 % of its
    value for a 506.6 ohm unit with 6 to 12 ohm of wiring).

    A unit with no drop or a negative one is kept, so a broken string reads
    far above any mismatch.
    """
    drops = unit_drops(volts)
    normalised = np.empty(UNITS)
    for members in groups():
        mean = drops[members].mean()
        if not mean > 0:
            first = int(np.flatnonzero(members)[0])
            raise ValueError(f"the units of the group of unit {first} have no mean drop")
        normalised[members] = drops[members] / mean
    return 100 * float(normalised.std(ddof=1))


def figures(path, volts):
    try:
        return [("unit_sigma_pct", unit_sigma_pct(volts))]
    except ValueError as error:
        raise taps.TapError(path, taps.line_of(0), str(error)) from None


def main(arguments=None):
    return taps.run("spread", figures, arguments)


if __name__ == "__main__":
    sys.exit(main())
