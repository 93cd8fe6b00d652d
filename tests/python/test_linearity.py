import numpy as np
import pytest

from ladder_eval import linearity

LSB = 1.8 / 256


def ideal():
    return LSB * np.arange(257)


def moved(taps):
    """Ideal 1.8 V string with taps moved by the given number of LSB."""
    volts = ideal()
    for tap, shift in taps.items():
        volts[tap] += shift * LSB
    return volts


def printed(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["inl_lsb", "dnl_lsb", "unit_sigma_pct"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# IDEAL STRING
def test_ideal_string_is_zero():
    assert linearity.worst(linearity.inl(ideal())) == pytest.approx(0, abs=1e-12)
    assert linearity.worst(linearity.dnl(ideal())) == pytest.approx(0, abs=1e-12)
    assert linearity.inl(ideal()).shape == (256,)
    assert linearity.dnl(ideal()).shape == (255,)


def test_endpoint_fit_ignores_offset_and_gain():
    volts = moved({70: 0.2, 180: -0.3})
    shifted = 0.3 + 0.8 * volts
    assert linearity.inl(shifted) == pytest.approx(linearity.inl(volts), abs=1e-9)
    assert linearity.dnl(shifted) == pytest.approx(linearity.dnl(volts), abs=1e-9)


def test_tap_256_is_not_a_code():
    volts = ideal()
    volts[256] = 5.0
    assert linearity.worst(linearity.inl(volts)) == pytest.approx(0, abs=1e-12)
    assert linearity.worst(linearity.dnl(volts)) == pytest.approx(0, abs=1e-12)


# JUST UNDER AND OVER 0.5 LSB
@pytest.mark.parametrize("shift", [0.499, -0.499, 0.501, -0.501])
def test_inl_limit(shift):
    figure = linearity.worst(linearity.inl(moved({100: shift})))
    assert figure == pytest.approx(abs(shift), abs=1e-9)
    assert (figure < 0.5) == (abs(shift) < 0.5)


@pytest.mark.parametrize("shift", [0.499, -0.499, 0.501, -0.501])
def test_dnl_limit(shift):
    values = linearity.dnl(moved({100: shift}))
    figure = linearity.worst(values)
    assert figure == pytest.approx(abs(shift), abs=1e-9)
    assert (figure < 0.5) == (abs(shift) < 0.5)
    assert values[100 - 1] == pytest.approx(shift, abs=1e-9)  # DNL(100)


@pytest.mark.parametrize("shift", [0.499, 0.501])
def test_limit_through_command(run_module, tap_file, shift):
    result = run_module("mc", tap_file(moved({100: shift})))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["inl_lsb"] == pytest.approx(shift, abs=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(shift, abs=1e-5)
    assert (figures["inl_lsb"] < 0.5) == (shift < 0.5)
    assert (figures["dnl_lsb"] < 0.5) == (shift < 0.5)


# WORST OF UNEQUAL EXCURSIONS, BOTH ORDERS
ORDERS = [(0.3, -0.4), (-0.4, 0.3), (-0.3, 0.4), (0.4, -0.3)]


@pytest.mark.parametrize("first, second", ORDERS)
def test_worst_picks_largest(first, second):
    assert linearity.worst([first, second]) == pytest.approx(0.4)
    assert linearity.worst([0.0, first, 0.1, second, 0.0]) == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", ORDERS)
def test_inl_worst_either_order(first, second):
    values = linearity.inl(moved({50: first, 200: second}))
    assert values[50] == pytest.approx(first, abs=1e-9)
    assert values[200] == pytest.approx(second, abs=1e-9)
    assert linearity.worst(values) == pytest.approx(0.4, abs=1e-9)


# Steps of codes 50 and 200 are widened by the given LSB. The LSB then grows
# by (first + second)/255, which moves every figure by less than 1e-3.
@pytest.mark.parametrize("first, second", ORDERS)
def test_dnl_worst_either_order(first, second):
    steps = np.ones(256)
    steps[50 - 1] += first
    steps[200 - 1] += second
    volts = LSB * np.concatenate(([0.0], np.cumsum(steps)))
    values = linearity.dnl(volts)
    assert values[50 - 1] == pytest.approx(first, abs=1e-3)
    assert values[200 - 1] == pytest.approx(second, abs=1e-3)
    assert linearity.worst(values) == pytest.approx(0.4, abs=1e-3)


# DOUBLED UNIT ABOVE TAP 128
# Taps in units: V(k) = k up to k = 128 and V(k) = k + 1 from k = 129 on, so
# V(255) - V(0) = 256 units and LSB = 256/255 units.
def doubled():
    units = np.arange(257, dtype=float)
    units[129:] += 1
    return 1.8 * units / units[-1]


def test_doubled_unit_dnl():
    values = linearity.dnl(doubled())
    assert int(np.argmax(values)) + 1 == 129
    assert values[129 - 1] == pytest.approx(0.992, abs=5e-4)  # 2 units / LSB - 1 = 510/256 - 1
    assert values[128 - 1] == pytest.approx(-0.004, abs=5e-4)  # 1 unit / LSB - 1 = -1/256
    assert values[130 - 1] == pytest.approx(-0.004, abs=5e-4)  # as DNL(128)
    assert linearity.worst(values) == pytest.approx(0.992, abs=5e-4)


def test_doubled_unit_inl():
    values = linearity.inl(doubled())
    assert values[128] == pytest.approx(-0.500, abs=5e-4)  # 128 * 255/256 - 128 = -128/256
    assert values[129] == pytest.approx(0.492, abs=5e-4)  # 130 * 255/256 - 129 = 126/256
    assert values[64] == pytest.approx(-0.250, abs=5e-4)  # 64 * 255/256 - 64 = -64/256
    assert values[192] == pytest.approx(0.246, abs=5e-4)  # 193 * 255/256 - 192 = 63/256
    assert values[255] == pytest.approx(0.0, abs=1e-9)  # endpoint
    assert linearity.worst(values) == pytest.approx(0.500, abs=5e-4)  # at code 128


def test_doubled_unit_through_command(run_module, tap_file):
    result = run_module("mc", tap_file(doubled()))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["inl_lsb"] == pytest.approx(0.500, abs=5e-4)  # -128/256 at code 128
    assert figures["dnl_lsb"] == pytest.approx(0.992, abs=5e-4)  # 254/256 at code 129


# BAD INPUT
@pytest.mark.parametrize("volts", [np.arange(255.0), np.zeros(257), np.arange(257.0)[::-1],
                                   np.full(257, np.nan), np.arange(257.0).reshape(1, 257)])
def test_bad_taps_raise(volts):
    with pytest.raises(ValueError):
        linearity.inl(volts)
    with pytest.raises(ValueError):
        linearity.dnl(volts)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [np.inf, 0.1]])
def test_worst_of_bad_values_raises(values):
    with pytest.raises(ValueError):
        linearity.worst(values)
