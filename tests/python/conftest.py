import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# DECK OF AN EQUAL STRING
# The taps are written the way the mc bench writes them: a new plot whose
# scale is tap, one vector volts, wr_vecnames and wr_singlescale.
def equal_string_deck():
    lines = [
        "Equal string of 256 resistors from 1.8 V",
        "vrefh vrefh 0 1.8",
        "vrefl vrefl 0 0",
        "r1 t1 vrefl 1k",
    ]
    lines += [f"r{unit} t{unit} t{unit - 1} 1k" for unit in range(2, 256)]
    lines += [
        "r256 vrefh t255 1k",
        ".control",
        "set num_threads=1",
        "op",
        "let taps = vector(257)",
        "let taps[0] = v(vrefl)",
        "let k = 1",
        "dowhile k < 256",
        "  let taps[k] = v(t{$&k})",
        "  let k = k + 1",
        "end",
        "let taps[256] = v(vrefh)",
        "set opplot = $curplot",
        "setplot new",
        "let tap = vector(257)",
        "setscale tap",
        "let volts = {$opplot}.taps",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata taps.txt volts",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# A missing ngspice fails the tests that need it, never skips them.
@pytest.fixture(scope="session")
def ngspice_taps(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "string.sp").write_text(equal_string_deck())
    result = subprocess.run(["ngspice", "-b", "string.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    path = folder / "taps.txt"
    if result.returncode != 0 or not path.exists():
        pytest.fail(f"ngspice run failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return path


# HELPERS
@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


def format_taps(volts):
    rows = [" tap             volts          "]
    rows += [f" {tap:.8e}  {value:.8e} " for tap, value in enumerate(volts)]
    return "\n".join(rows) + "\n"


@pytest.fixture
def tap_file(tmp_path):
    def write(volts, name="taps.txt"):
        path = tmp_path / name
        path.write_text(format_taps(np.asarray(volts, dtype=float)))
        return path
    return write


STUDY_MODULES = {path.stem for path in (ROOT / "ladder_study").glob("*.py")}


@pytest.fixture
def run_module():
    def run(module, *arguments, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        package = "ladder_study" if module in STUDY_MODULES else "ladder_eval"
        command = [sys.executable, "-m", f"{package}.{module}", *map(str, arguments)]
        return subprocess.run(command, cwd=ROOT, env=environment,
                              capture_output=True, text=True, check=False)
    return run
