# =============================================================================
#  conftest.py : shared fixtures of the icvara tests
# =============================================================================

import shutil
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
