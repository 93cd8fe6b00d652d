import re
import shutil

import pytest

from ladder_eval import mc


def figures(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 3, stdout
    assert re.fullmatch(r"inl_lsb = \S+", lines[0])
    assert re.fullmatch(r"dnl_lsb = \S+", lines[1])
    assert re.fullmatch(r"unit_sigma_pct = \S+", lines[2])
    return [float(line.split(" = ")[1]) for line in lines]


# REAL NGSPICE OUTPUT
def test_ngspice_string_reads_zero(run_module, ngspice_taps):
    result = run_module("mc", signoff_dir=ngspice_taps.parent)
    assert result.returncode == 0, result.stderr
    inl, dnl, spread = figures(result.stdout)
    assert abs(inl) < 1e-4
    assert abs(dnl) < 1e-4


def test_path_argument_overrides_signoff_dir(run_module, cases, tmp_path):
    result = run_module("mc", "tests/cases/taps_ideal.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx([0, 0, 0], abs=1e-4)


def test_signoff_dir_is_read(run_module, cases, tmp_path):
    shutil.copy(cases / "taps_backstep.txt", tmp_path / "taps.txt")
    result = run_module("mc", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    inl, dnl, spread = figures(result.stdout)
    assert dnl > 1  # tap 100 lies about 0.87 LSB under tap 99, a valid if failing sample
    assert spread > 10


def test_main_in_process(cases, capsys):
    assert mc.main([str(cases / "taps_ideal.txt")]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx([0, 0, 0], abs=1e-4)


# MISSING INPUT
def test_without_signoff_dir_fails(run_module):
    result = run_module("mc")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_empty_signoff_dir_fails(run_module, tmp_path):
    result = run_module("mc", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{tmp_path / 'taps.txt'}:1: cannot read" in result.stderr


def test_two_arguments_fail(run_module):
    result = run_module("mc", "tests/cases/taps_ideal.txt", "tests/cases/taps_ideal.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "usage" in result.stderr
