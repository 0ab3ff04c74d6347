# =============================================================================
#  test_ring_chain.py : ring bench frequency against a chain's stage delay
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from icvara.spice import measures

from conftest import ROOT

KIT       = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS    = KIT / "libs.tech" / "ngspice" / "models"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES   = ROOT / "benches"
STAGES    = 11
CODES     = range(8)
ERROR     = re.compile(r"^\s*(error\b|fatal\b)|failed!|no such vector|simulation\(s\) aborted|"
                       r"timestep too small|unable to open|undefined parameter", re.I)

# ring frequency against 1/(2 N t), tight enough to catch a factor of 2
TOLERANCE = 0.30


# -----------------------------------------------------------------------------
#  Kit models and netlists
# -----------------------------------------------------------------------------

def header(process, vdd, temp):
    """The kit's MOS and diode models and the corner, ahead of a deck."""
    diodes = process if process in ("ss", "ff") else "tt"
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerDIO.lib dio_{diodes}",
            f".temp {temp}",
            f".param vdd={vdd}"]


def simulate(deck, folder, cells, process="tt", vdd=1.2, temp=25):
    """Run a bench deck on one thread in its own folder; return the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = deck.read_text().splitlines()
    lines = [title, *header(process, vdd, temp), f'.include "{cells}"', *body]
    (folder / deck.name).write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    assert result.returncode == 0 and not errors, \
        f"ngspice failed on {deck.name} (exit {result.returncode}): {errors[:3]}; see {folder}"
    return log


def extracted(cell):
    """A cell's netlist as signoff extracts it, fresh from the built layout."""
    if not MODELS.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under PDK_ROOT ({KIT})")
    if shutil.which("signoff") is None:
        pytest.fail(f"signoff is not on the PATH, so {cell} can't be extracted")
    result = subprocess.run(["signoff", "extract", "signoff/icvara.toml", cell],
                            cwd=ROOT, capture_output=True, text=True)
    path = EXTRACTED / f"{cell}.spice"
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def inverter():
    return extracted("icvara_inv_1")


@pytest.fixture(scope="module")
def block():
    """The routed bias ring block, extracted with its wiring."""
    return extracted("icvara_biasring")


@pytest.fixture(scope="module")
def ring_sweep(block, tmp_path_factory):
    """The ring bench at tt, 1.20 V and 25 C: its log and run folder."""
    folder = tmp_path_factory.mktemp("ring")
    start = time.perf_counter()
    log = simulate(BENCHES / "ring.sp", folder, block)
    print(f"\nring bench at tt took {time.perf_counter() - start:.1f} s on {block}")
    return log, folder


# -----------------------------------------------------------------------------
#  Ring bench against the chain
# -----------------------------------------------------------------------------

def test_ring_against_chain(ring_sweep, inverter, tmp_path):
    log, _ = ring_sweep
    ring = measures(log, ["freq_b0_ghz"])["freq_b0_ghz"]

    start = time.perf_counter()
    chain = simulate(BENCHES / "ring_chain.sp", tmp_path / "chain", inverter)
    delay = measures(chain, ["stage_delay_ps"])["stage_delay_ps"]
    print(f"\nchain deck took {time.perf_counter() - start:.1f} s")

    expected = 1e3 / (2 * STAGES * delay)
    print(f"stage delay {delay:.3f} ps, 1/(2*{STAGES}*t) = {expected:.4f} GHz, "
          f"ring bench code 0 = {ring:.4f} GHz, ratio {ring / expected:.3f}")
    assert math.isfinite(delay) and delay > 0
    assert abs(ring / expected - 1) <= TOLERANCE, \
        f"ring {ring:.4f} GHz is not within {TOLERANCE:.0%} of {expected:.4f} GHz"


def test_ring_sweep_post(ring_sweep):
    log, folder = ring_sweep
    printed = measures(log, [f"freq_b{code}_ghz" for code in CODES])
    result = subprocess.run([sys.executable, str(BENCHES / "ring_post.py")], cwd=ROOT,
                            capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    found = measures(result.stdout, ["speedup_pct", "least_step_pct"])
    print("\n" + " ".join(f"{printed[f'freq_b{code}_ghz']:.4f}" for code in CODES) + " GHz, "
          f"speed-up {found['speedup_pct']:.2f} %, least step {found['least_step_pct']:.2f} %")
    f0, f7 = printed["freq_b0_ghz"], printed["freq_b7_ghz"]
    assert found["speedup_pct"] == pytest.approx(100 * (f7 / f0 - 1), abs=1e-3)
