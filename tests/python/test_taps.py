import numpy as np
import pytest

from ladder_eval import taps

# file, line named, words of the reason
BAD_FILES = [
    ("taps_empty.txt", 1, "empty"),
    ("taps_no_header.txt", 1, "header"),
    ("taps_wrong_header.txt", 1, "header"),
    ("taps_header_only.txt", 1, "0 data rows"),
    ("taps_short.txt", 257, "256 data rows"),
    ("taps_long.txt", 259, "more than 257"),
    ("taps_blank_line.txt", 102, "blank line"),
    ("taps_three_fields.txt", 12, "found 3"),
    ("taps_one_field.txt", 32, "found 1"),
    ("taps_text.txt", 102, "not a number"),
    ("taps_nan.txt", 130, "not finite"),
    ("taps_inf.txt", 202, "not finite"),
    ("taps_index.txt", 66, "tap index"),
    ("taps_reversed.txt", 257, "not above tap 0"),
    ("taps_flat.txt", 257, "not above tap 0"),
    ("taps_top.txt", 258, "not above tap 255"),
    ("taps_binary.txt", 52, "not ASCII"),
]

# Paths that cannot be read: one that does not exist and a folder.
UNREADABLE = ["tests/cases/taps_absent.txt", "tests/cases"]


# GOOD FILE
def test_reads_ideal_file(cases):
    volts = taps.read_taps(cases / "taps_ideal.txt")
    assert volts.shape == (257,)
    assert volts[0] == 0.0
    assert volts[128] == pytest.approx(0.9)
    assert volts[256] == pytest.approx(1.8)


def test_backstep_is_read(cases):
    volts = taps.read_taps(cases / "taps_backstep.txt")
    assert volts[100] < volts[99]


def test_round_trip(tap_file):
    volts = 0.2 + 1.6 * np.arange(257) / 256
    assert taps.read_taps(tap_file(volts)) == pytest.approx(volts, rel=1e-8)


# BAD FILES THROUGH read_taps
@pytest.mark.parametrize("name, line, words", BAD_FILES)
def test_bad_file_raises(cases, name, line, words):
    path = cases / name
    with pytest.raises(taps.TapError) as caught:
        taps.read_taps(path)
    assert caught.value.line == line
    assert f"{path}:{line}:" in str(caught.value)
    assert words in caught.value.reason


@pytest.mark.parametrize("relative", UNREADABLE)
def test_unreadable_raises(root, relative):
    path = root / relative
    assert not path.is_file()
    with pytest.raises(taps.TapError) as caught:
        taps.read_taps(path)
    assert f"{path}:1: cannot read" in str(caught.value)


# BAD FILES THROUGH THE COMMANDS
@pytest.mark.parametrize("module", ["mc", "spread"])
@pytest.mark.parametrize("name, line, words", BAD_FILES)
def test_bad_file_fails_command(run_module, module, name, line, words):
    relative = f"tests/cases/{name}"
    result = run_module(module, relative)
    assert result.returncode != 0
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert f"{relative}:{line}:" in message
    assert words in message


@pytest.mark.parametrize("module", ["mc", "spread"])
@pytest.mark.parametrize("relative", UNREADABLE)
def test_unreadable_fails_command(run_module, module, relative):
    result = run_module(module, relative)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert f"{relative}:1: cannot read" in result.stderr
