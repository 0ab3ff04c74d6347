# =============================================================================
#  test_ring_chain.py : ring bench frequency against chains of its stages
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
LIBERTY   = ROOT / "lib" / "icvara_tt_1p20V_25C_b0.lib"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES   = ROOT / "benches"
STAGES    = 11
CODES     = range(8)
RING      = [f"ring[{stage}]" for stage in range(STAGES)]
SUPPLIES  = {"VDD", "VSS"}

# cells on each ring net besides its wiring: the driver's output and the
# inputs it drives, with stage0 the NAND2 (A from ring[10], B on EN) and the
# icvara_inv_2 driver on ring[10]
CELLS     = ("icvara_inv_1", "icvara_nand2_1", "icvara_inv_2")
PINS      = {0: [("icvara_nand2_1", "Y"), ("icvara_inv_1", "A")],
             **{stage: [("icvara_inv_1", "Y"), ("icvara_inv_1", "A")] for stage in range(1, 10)},
             10: [("icvara_inv_1", "Y"), ("icvara_nand2_1", "A"), ("icvara_inv_2", "A")]}
ERROR     = re.compile(r"^\s*(error\b|fatal\b)|failed!|no such vector|simulation\(s\) aborted|"
                       r"timestep too small|unable to open|undefined parameter", re.I)

# ring frequency against the chain that carries the block's loads
TOLERANCE = 0.05

# loaded chain deck with no loads against 1/(2 N t) of the bare chain deck
AGREEMENT = 0.01


# -----------------------------------------------------------------------------
#  Kit models and netlists
# -----------------------------------------------------------------------------

def header(process, vdd, temp):
    """The kit's MOS, diode and resistor models and the corner, ahead of a deck."""
    diodes = process if process in ("ss", "ff") else "tt"
    resistors = {"ss": "wcs", "ff": "bcs"}.get(process, "typ")
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerDIO.lib dio_{diodes}",
            f".lib {MODELS}/cornerRES.lib res_{resistors}",
            f".temp {temp}",
            f".param vdd={vdd}"]


def simulate(deck, folder, netlists, process="tt", vdd=1.2, temp=25, parameters=None):
    """Run a bench deck on one thread in its own folder; return the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = deck.read_text().splitlines()
    for name, value in (parameters or {}).items():
        line = re.compile(rf"^\.param\s+{name}\s*=")
        places = [number for number, text in enumerate(body) if line.match(text)]
        assert len(places) == 1, f"{deck.name} has {len(places)} .param lines for {name}"
        body[places[0]] = f".param {name} = {value:.6g}"
    lines = [title, *header(process, vdd, temp), *[f'.include "{path}"' for path in netlists],
             *body]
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


# -----------------------------------------------------------------------------
#  Loads of the ring nets
# -----------------------------------------------------------------------------

def capacitance(path):
    """Total extracted capacitance on each net of a netlist, in farads."""
    total = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        try:
            first, second, value = words[1], words[2], float(words[3])
        except (IndexError, ValueError):
            pytest.fail(f"{path.name}:{number}: '{line.strip()}' is not a capacitor")
        if first != second:
            total[first] = total.get(first, 0.0) + value
            total[second] = total.get(second, 0.0) + value
    return total


def stages(path):
    """Each MOSFET's gate and the non-supply nets of its channel."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or "mos" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        found.append((gate, {drain, source} - SUPPLIES))
    if not found:
        pytest.fail(f"{path.name} holds no MOSFET")
    return found


def ring_wiring(block, cells):
    """Wiring capacitance of each ring net past the cells that it joins."""
    devices = stages(block)
    for stage, net in enumerate(RING):
        drivers = sorted(gate for gate, channel in devices if net in channel)
        expected = sorted([RING[-1], RING[-1], "EN"]) if stage == 0 else [RING[stage - 1]] * 2
        assert drivers == expected, f"{net} is driven from {drivers} in {block.name}"
    driver = [channel for gate, channel in devices if gate == RING[-1] and "drive" in channel]
    assert len(driver) == 4, f"{RING[-1]} drives {len(driver)} driver devices in {block.name}"

    block_total = capacitance(block)
    cell = {name: capacitance(path) for name, path in cells.items()}
    missing = [net for net in RING if net not in block_total] + \
              [f"{name}/{pin}" for pins in PINS.values() for name, pin in pins
               if pin not in cell[name]]
    assert not missing, f"no extracted capacitance on {' '.join(sorted(set(missing)))}"
    wiring = {f"wire{stage}": block_total[net] - sum(cell[name][pin] for name, pin in PINS[stage])
              for stage, net in enumerate(RING)}
    assert all(value > 0 for value in wiring.values()), \
        f"a ring net carries less than its cells: {wiring}"
    return wiring


def driver_pin():
    """Input capacitance of icvara_inv_2 pin A in the tt code-0 Liberty, in farads."""
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty at {LIBERTY}")
    text = LIBERTY.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    cell = re.search(r"cell\s*\(\s*\"?icvara_inv_2\"?\s*\)\s*\{(.*?)\n  \}", text, re.S)
    pin = cell and re.search(r"pin\s*\(\s*\"?A\"?\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([\d.eE+-]+)\s*;",
                             cell.group(1))
    assert unit and unit.group(1).lower() == "pf" and pin, \
        f"{LIBERTY.name} gives no pin A capacitance in pF for icvara_inv_2"
    return float(pin.group(1)) * 1e-12


@pytest.fixture(scope="module")
def cells():
    return {name: extracted(name) for name in CELLS}


@pytest.fixture(scope="module")
def block():
    """The routed bias ring block, extracted with its wiring."""
    return extracted("icvara_biasring")


@pytest.fixture(scope="module")
def ring_sweep(block, tmp_path_factory):
    """The ring bench at tt, 1.20 V and 25 C: its log and run folder."""
    folder = tmp_path_factory.mktemp("ring")
    start = time.perf_counter()
    log = simulate(BENCHES / "ring.sp", folder, [block])
    print(f"\nring bench at tt took {time.perf_counter() - start:.1f} s on {block}")
    return log, folder


@pytest.fixture(scope="module")
def bare_chain(cells, tmp_path_factory):
    """1 / (2 T) from the stage delays of a chain, each stage loaded by one input:
    eight inverters between inverters, the inverter ahead of the NAND2, the
    NAND2 and the inverter after it."""
    log = simulate(BENCHES / "ring_chain.sp", tmp_path_factory.mktemp("chain"),
                   [cells["icvara_inv_1"], cells["icvara_nand2_1"]])
    found = measures(log, ["stage_delay_ps", "before_delay_ps", "nand_delay_ps",
                           "after_delay_ps"])
    assert all(math.isfinite(value) and value > 0 for value in found.values())
    lap = (STAGES - 3) * found["stage_delay_ps"] + found["before_delay_ps"] + \
        found["nand_delay_ps"] + found["after_delay_ps"]
    print("\nbare chain, ps: " + ", ".join(f"{name.split('_')[0]} {value:.3f}"
                                         for name, value in found.items()) +
          f"; 1/(2 T) = {1e3 / (2 * lap):.4f} GHz")
    return 1e3 / (2 * lap)


@pytest.fixture(scope="module")
def loaded_chain(cells, block, tmp_path_factory):
    """Ring frequency of the chain deck with none, some or all of the ring's loads."""
    wiring, pin = ring_wiring(block, cells), driver_pin()
    print("\nwiring past the cells, fF: " +
          " ".join(f"{value * 1e15:.3f}" for value in wiring.values()) +
          f"; icvara_inv_2 pin A {pin * 1e15:.3f} fF")
    loads = {"none":   {},
             "driver": {"driver_pin": pin},
             "wiring": wiring,
             "both":   {**wiring, "driver_pin": pin}}
    frequency = {}
    for name, parameters in loads.items():
        folder = tmp_path_factory.mktemp(f"loaded_{name}")
        log = simulate(BENCHES / "ring_chain_loaded.sp", folder,
                       [cells["icvara_inv_1"], cells["icvara_nand2_1"]], parameters=parameters)
        frequency[name] = measures(log, ["chain_ghz"])["chain_ghz"]
        assert math.isfinite(frequency[name]) and frequency[name] > 0
        print(f"loaded chain, {name:<6} {frequency[name]:.4f} GHz")
    return frequency


# -----------------------------------------------------------------------------
#  Ring bench against the chain
# -----------------------------------------------------------------------------

def test_unloaded_chain_matches_bare_chain(bare_chain, loaded_chain):
    ratio = loaded_chain["none"] / bare_chain
    print(f"\nloaded deck with no loads over the bare chain: {ratio:.4f}")
    assert abs(ratio - 1) <= AGREEMENT, \
        f"loaded chain deck with no loads gives {loaded_chain['none']:.4f} GHz " \
        f"against {bare_chain:.4f} GHz from the bare chain"


def test_ring_against_loaded_chain(ring_sweep, bare_chain, loaded_chain):
    log, _ = ring_sweep
    ring = measures(log, ["freq_b0_ghz"])["freq_b0_ghz"]
    explained = loaded_chain["both"]
    print(f"\nring bench code 0 = {ring:.4f} GHz, over the bare chain {ring / bare_chain:.3f}, "
          f"over the loaded chain {ring / explained:.3f}")
    assert abs(ring / explained - 1) <= TOLERANCE, \
        f"ring {ring:.4f} GHz is not within {TOLERANCE:.0%} of the loaded chain's {explained:.4f} GHz"


def test_ring_sweep_post(ring_sweep):
    log, folder = ring_sweep
    printed = measures(log, [f"freq_b{code}_ghz" for code in CODES])
    result = subprocess.run([sys.executable, str(BENCHES / "ring_post.py")], cwd=ROOT,
                            capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    found = measures(result.stdout, ["speedup_pct", "least_step_pct", "bias_error_mv",
                                     "settle_ns"])
    print("\n" + " ".join(f"{printed[f'freq_b{code}_ghz']:.4f}" for code in CODES) + " GHz, "
          f"speed-up {found['speedup_pct']:.2f} %, least step {found['least_step_pct']:.2f} %")
    f0, f7 = printed["freq_b0_ghz"], printed["freq_b7_ghz"]
    assert found["speedup_pct"] == pytest.approx(100 * (f7 / f0 - 1), abs=1e-3)
