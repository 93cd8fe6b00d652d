import numpy as np
import pytest

from ladder_eval import spread

UNIT = 506.6  # ohm
UPRIGHT = 10.65  # ohm of contacts, even units
TURNED = 5.80  # ohm of contacts, odd units


def synthetic(sigma_pct, seed=7, vrefh=1.8):
    """Taps of a string with unit mismatch, alternating contacts and row-end straps."""
    rng = np.random.default_rng(seed)
    unit = np.arange(256)
    ohms = UNIT * (1 + sigma_pct / 100 * rng.standard_normal(256))
    ohms += np.where(unit % 2 == 0, UPRIGHT, TURNED)
    ohms[16 * np.arange(15) + 15] += np.linspace(1.0, 1.7, 15)
    return vrefh * np.concatenate(([0.0], np.cumsum(ohms))) / ohms.sum()


def plain_sigma_pct(volts):
    drops = spread.unit_drops(volts)
    return 100 * np.std(drops / drops.mean(), ddof=1)


# GROUPS
def test_groups_cover_every_unit_once():
    masks = spread.groups()
    assert np.sum(masks, axis=0).tolist() == [1] * 256
    assert [int(mask.sum()) for mask in masks] == [128, 113, 15]
    assert np.flatnonzero(masks[2]).tolist() == [16 * row + 15 for row in range(15)]
    assert not masks[2][255]


# SPREAD OF A KNOWN SAMPLE
# The contacts carry no mismatch, so the figure reads about 1.6 % under the
# device sigma, well inside the tolerance.
@pytest.mark.parametrize("seed", [7, 8, 9])
def test_one_percent_reads_one(seed):
    assert spread.unit_sigma_pct(synthetic(1.0, seed)) == pytest.approx(1.0, abs=0.15)


def test_offsets_alone_read_zero():
    assert spread.unit_sigma_pct(synthetic(0.0)) < 0.02


# Without the groups the alternating contacts alone give about 0.47 %.
def test_normalisation_matters():
    assert plain_sigma_pct(synthetic(0.0)) > 0.4
    assert plain_sigma_pct(synthetic(1.0)) > spread.unit_sigma_pct(synthetic(1.0)) + 0.08


def test_reference_voltage_does_not_matter():
    low = spread.unit_sigma_pct(synthetic(1.0, vrefh=1.62))
    assert low == pytest.approx(spread.unit_sigma_pct(synthetic(1.0)), rel=1e-9)


# THROUGH THE COMMAND
def test_command_prints_sigma(run_module, tap_file):
    result = run_module("spread", tap_file(synthetic(1.0)))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "unit_sigma_pct"
    assert float(value) == pytest.approx(spread.unit_sigma_pct(synthetic(1.0)), rel=1e-5)


def test_ngspice_string_reads_zero(run_module, ngspice_taps):
    result = run_module("spread", signoff_dir=ngspice_taps.parent)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "unit_sigma_pct"
    assert abs(float(value)) < 1e-3


# A unit with a negative drop is a broken string, which must read far above
# any unit mismatch rather than be left out.
def test_backstep_reads_high(run_module):
    result = run_module("spread", "tests/cases/taps_backstep.txt")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) > 10


def test_group_without_drop_fails(run_module, tmp_path):
    volts = synthetic(0.0)
    drops = np.diff(volts)
    drops[16 * np.arange(15) + 15] = 0.0
    volts = np.concatenate(([0.0], np.cumsum(drops)))
    with pytest.raises(ValueError, match="group of unit 15"):
        spread.unit_sigma_pct(volts)


def test_without_signoff_dir_fails(run_module):
    result = run_module("spread")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("volts", [np.arange(256.0), np.arange(257.0)[::-1]])
def test_bad_taps_raise(volts):
    with pytest.raises(ValueError):
        spread.unit_sigma_pct(volts)
