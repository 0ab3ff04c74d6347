# =============================================================================
#  conftest.py : shared fixtures of the icvara tests
# =============================================================================

import os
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
