import re
import shutil
import subprocess

import numpy as np
import pytest

from ladder_eval import settle

LSB = 1.8 / 256
TAU = 100e-9
EDGE = 100.0005e-9
HOLD_END = 1.6e-6
FULL_SCALE_NS = np.log(2 * 256) * TAU * 1e9  # 256 LSB into a band of 0.5 LSB


def exponential(step_lsb=256, tau=TAU, points=20001):
    time = np.linspace(0, HOLD_END, points)
    out = np.where(time < EDGE, 0.0, step_lsb * LSB * (1 - np.exp(-(time - EDGE) / tau)))
    return time, out


def plateau(times_and_levels, points=40001):
    """Flat at the final level except where (start, stop, level) says otherwise."""
    time = np.linspace(0, HOLD_END, points)
    out = np.full(points, 0.9)
    for start, stop, level in times_and_levels:
        out[(time >= start) & (time <= stop)] = level
    return time, out


# RC STEP
def test_synthetic_exponential():
    time, out = exponential()
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx(FULL_SCALE_NS, abs=0.01 * TAU * 1e9)


def test_synthetic_exponential_falling():
    time, out = exponential()
    result = settle.settle_ns(time, 1.8 - out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx(FULL_SCALE_NS, abs=0.01 * TAU * 1e9)


def test_half_step_takes_one_tau_less():
    time, out = exponential(step_lsb=128)
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx(FULL_SCALE_NS - np.log(2) * TAU * 1e9, abs=0.01 * TAU * 1e9)


def test_ngspice_rc(cases, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    shutil.copy(cases / "settle_rc.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "settle_rc.sp"], cwd=tmp_path,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    time, out = settle.read_transient(tmp_path / "rc.txt")
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx(FULL_SCALE_NS, abs=0.01 * TAU * 1e9)


# LAST EXIT AROUND A GIVEN TIME
# A single excursion of 1 LSB ends 0.1 ns before or after 1000 ns past the edge.
@pytest.mark.parametrize("end_ns, passes", [(999.9, True), (1000.1, False)])
def test_exit_near_limit(end_ns, passes):
    time = np.sort(np.concatenate([np.linspace(0, HOLD_END, 4001), [EDGE + end_ns * 1e-9]]))
    out = np.where((time >= EDGE) & (time <= EDGE + end_ns * 1e-9), 0.9 + LSB, 0.9)
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert (result <= 1000.0) == passes
    assert result == pytest.approx(end_ns, abs=0.5)


def test_inside_band_after_edge_is_zero():
    time, out = plateau([(EDGE + 10e-9, EDGE + 20e-9, 0.9 + 0.4 * LSB)])
    assert settle.settle_ns(time, out, EDGE, HOLD_END, LSB) == 0.0


def test_excursion_before_edge_is_ignored():
    time, out = plateau([(20e-9, 60e-9, 0.0)])
    assert settle.settle_ns(time, out, EDGE, HOLD_END, LSB) == 0.0


# RINGING
# Two excursions of unequal height, in both orders: the later one sets the figure.
@pytest.mark.parametrize("first, second", [(3.0, 0.8), (0.8, 3.0)])
def test_ringing_takes_later_excursion(first, second):
    time, out = plateau([
        (EDGE, EDGE + 200e-9, 0.9 + first * LSB),
        (EDGE + 400e-9, EDGE + 600e-9, 0.9 - second * LSB),
    ])
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx(600.0, abs=0.1)


def test_exit_interpolated_through_final_value():
    time = np.array([0.0, EDGE, EDGE + 100e-9, EDGE + 110e-9, HOLD_END])
    out = 0.9 + np.array([0.0, 3.0, 3.0, -0.5, -0.5]) * LSB
    out[-2:] = 0.9
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    # 3 LSB down to 0 in 10 ns crosses +0.5 LSB after 8.33 ns
    assert result == pytest.approx(100 + 10 * 2.5 / 3, abs=1e-6)


# NEVER SETTLES
def test_never_in_band_reports_hold_plus_one():
    time, out = exponential(tau=2e-6)
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx((HOLD_END - EDGE) * 1e9 + 1)


def test_leaving_band_at_hold_end_reports_hold_plus_one():
    time, out = plateau([(HOLD_END - 1e-9, HOLD_END, 0.9 + 2 * LSB)])
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert result == pytest.approx((HOLD_END - EDGE) * 1e9 + 1)


def test_final_value_is_time_average():
    time = np.array([0.0, HOLD_END - 100e-9, HOLD_END - 50e-9, HOLD_END - 49.999e-9, HOLD_END])
    out = np.array([0.0, 1.0, 1.0, 2.0, 2.0])
    assert settle.final_value(time, out, HOLD_END) == pytest.approx(1.5, abs=1e-4)


# BAD WAVEFORMS
def test_nan_raises():
    time, out = exponential()
    out[500] = np.nan
    with pytest.raises(settle.SettleError, match="not finite"):
        settle.settle_ns(time, out, EDGE, HOLD_END, LSB)


def test_time_not_increasing_raises():
    time, out = exponential()
    time[700] = time[699]
    with pytest.raises(settle.SettleError, match="not increasing"):
        settle.settle_ns(time, out, EDGE, HOLD_END, LSB)


@pytest.mark.parametrize("edge, hold_end, lsb, words", [
    (-1e-9, HOLD_END, LSB, "before the waveform"),
    (EDGE, HOLD_END + 1e-9, LSB, "after the waveform"),
    (EDGE, EDGE + 99e-9, LSB, "shorter than the final window"),
    (EDGE, HOLD_END, 0.0, "positive"),
    (EDGE, HOLD_END, np.nan, "positive"),
])
def test_bad_limits_raise(edge, hold_end, lsb, words):
    time, out = exponential()
    with pytest.raises(settle.SettleError, match=words):
        settle.settle_ns(time, out, edge, hold_end, lsb)


# BAD FILES
def test_reads_two_scales(cases):
    time, out = settle.read_transient(cases / "settle_two_scales.txt")
    assert list(out) == [1.0, 0.5]


@pytest.mark.parametrize("name, words", [
    ("settle_absent.txt", "cannot read"),
    ("settle_no_out.txt", "no column named 'v(out)'"),
    ("settle_nan.txt", "not finite"),
    ("settle_backwards.txt", "not increasing"),
    ("settle_garbled.txt", "expected 2 fields"),
    ("settle_rc.sp", "first column must be 'time'"),
])
def test_bad_file_raises(cases, name, words):
    with pytest.raises(settle.SettleError, match=re.escape(words)):
        settle.read_transient(cases / name)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(settle.SettleError, match="empty"):
        settle.read_transient(path)


def test_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(out) \n")
    with pytest.raises(settle.SettleError, match="0 data rows"):
        settle.read_transient(path)


# GIVEN FINAL VALUE
# A slow tail looks settled against the mean of its last 100 ns, and not
# against the level that it is heading for.
def test_slow_tail_against_given_final():
    _, fast = exponential(step_lsb=240, tau=20e-9)
    time, slow = exponential(step_lsb=16, tau=5e-6)
    out = fast + slow
    crawl = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert crawl < (HOLD_END - EDGE) * 1e9
    target = settle.settle_ns(time, out, EDGE, HOLD_END, LSB, final=256 * LSB)
    assert target == pytest.approx((HOLD_END - EDGE) * 1e9 + 1)


def test_given_final_matches_default_when_settled():
    time, out = exponential()
    given = settle.settle_ns(time, out, EDGE, HOLD_END, LSB, final=256 * LSB)
    assert given == pytest.approx(FULL_SCALE_NS, abs=0.01 * TAU * 1e9)


def test_given_final_nan_raises():
    time, out = exponential()
    with pytest.raises(settle.SettleError, match="final value"):
        settle.settle_ns(time, out, EDGE, HOLD_END, LSB, final=np.nan)


# BAND EDGE
@pytest.mark.parametrize("height, counted", [(0.499, False), (0.501, True)])
def test_excursion_just_inside_and_outside_band(height, counted):
    time, out = plateau([(EDGE + 300e-9, EDGE + 400e-9, 0.9 - height * LSB)])
    result = settle.settle_ns(time, out, EDGE, HOLD_END, LSB)
    assert (result > 0) == counted
