import numpy as np

CODES = 256


def _codes(volts):
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < CODES:
        raise ValueError(f"need {CODES} tap voltages or more, got shape {volts.shape}")
    codes = volts[:CODES]
    if not np.all(np.isfinite(codes)):
        raise ValueError("tap voltages must be finite")
    lsb = (codes[-1] - codes[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("tap 255 must lie above tap 0")
    return codes, lsb


def inl(volts):
    """INL of codes 0 to 255 in LSB, endpoint fit through codes 0 and 255."""
    codes, lsb = _codes(volts)
    return (codes - codes[0]) / lsb - np.arange(CODES)


def dnl(volts):
    """DNL of codes 1 to 255 in LSB. Entry k - 1 holds DNL(k)."""
    codes, lsb = _codes(volts)
    return np.diff(codes) / lsb - 1


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    return float(np.max(np.abs(values)))
