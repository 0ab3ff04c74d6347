# =============================================================================
#  conftest.py : shared fixtures of the icvara tests
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def schematics(tmp_path):
    """A folder of schematics holding one test case under a cell's name."""
    def place(case, cell):
        shutil.copy(CASES / case, tmp_path / f"{cell}.cdl")
        return tmp_path
    return place


def run_post(script, *arguments, folder=None):
    """Run a bench post script; return its exit code, figures and message."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return result.returncode, found, result.stderr


NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|failed!?$|no such vector|"
                           r"simulation\(s\) aborted|timestep too small|unable to open|"
                           r"undefined parameter", re.I)


def run_ngspice(lines, name, folder, where, timeout):
    """Write a deck into its own folder beside the kit's .spiceinit and run it
    on one thread; any error line, exit or time-out fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    from icvara.characterise import kit

    folder.mkdir(parents=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {timeout} s on {name} at {where}; see {folder}")
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on {name} at {where} (exit {result.returncode}): "
                    f"{errors[:3]}; see {folder}")
    return log
