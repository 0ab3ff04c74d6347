# =============================================================================
#  test_kit_compare.py : icvara_inv_1 against the kit's sg13g2_inv_1
# =============================================================================

import os
import re
import shutil
import subprocess
import time

import pytest

from icvara.characterise import CharacterisationError, corners, header, kit
from icvara.spice import SpiceError, measures

from conftest import ROOT

CONFIG    = ROOT / "signoff" / "icvara.toml"
DECK      = ROOT / "benches" / "kit_compare.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS     = ("icvara_inv_1", "sg13g2_inv_1")
CORNERS   = ("tt_b0", "ss_b0")
SLEW_PS   = 96.6
FIGURES   = ["slew_in_ps", "input_low_v", "input_high_v", "end_icvara_v", "end_kit_v",
             *[f"{edge}_{cell}_ps" for cell in ("icvara", "kit") for edge in ("rise", "fall")],
             *[f"leak_{cell}_a{level}_pw" for cell in ("icvara", "kit") for level in (0, 1)]]
ERROR     = re.compile(r"^\s*(error\b|fatal\b)|failed!?$|no such vector|simulation\(s\) aborted|"
                       r"timestep too small|unable to open|undefined parameter", re.I)

# mean delay of icvara_inv_1 at code 0 against the kit cell, architecture budget
BUDGET = 0.10

# Both cells hold the same two devices with the same drain and source areas,
# and at code 0 the same bodies, so their leakage agrees to the last digit
# printed. 1 % still catches a missing source or a swapped state.
LEAKAGE_BAND = 0.01


# -----------------------------------------------------------------------------
#  Netlists and runs
# -----------------------------------------------------------------------------

def extract():
    """Both cells' netlists as signoff extracts them from their layouts."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH, so the cells can't be extracted")
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *CELLS,
                             "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    paths = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [path.name for path in paths if not path.is_file()]
    if result.returncode != 0 or missing:
        pytest.fail(f"signoff extract failed (exit {result.returncode}, missing {missing}): "
                    f"{(result.stdout + result.stderr).strip()[-400:]}")
    return paths


def compare(corner, netlists, folder):
    """The bench at one corner, one ngspice process in its own folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    try:
        models = header(corner)
    except CharacterisationError as error:
        pytest.fail(str(error))

    folder.mkdir(parents=True)
    title, *body = DECK.read_text().splitlines()
    lines = [title, *models, f".param vdd={corner.vdd:g}",
             *[f'.include "{path}"' for path in netlists], *body]
    (folder / DECK.name).write_text("\n".join(lines) + "\n")
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder)

    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed at {corner.name} (exit {result.returncode}): "
                    f"{errors[:3]}; see {folder}")
    try:
        return measures(log, FIGURES)
    except SpiceError as error:
        pytest.fail(f"{corner.name}: {error}; see {folder}")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Figures of both cells at tt_b0 and ss_b0."""
    netlists = extract()
    try:
        known = corners(CONFIG)
    except CharacterisationError as error:
        pytest.fail(str(error))
    missing = [name for name in CORNERS if name not in known]
    if missing:
        pytest.fail(f"{CONFIG.name} has no corner {missing[0]}")

    found = {}
    root = tmp_path_factory.mktemp("kit_compare")
    for name in CORNERS:
        start = time.perf_counter()
        found[name] = compare(known[name], netlists, root / name)
        figures = found[name]
        print(f"\n{name}: {time.perf_counter() - start:.1f} s, input slew "
              f"{figures['slew_in_ps']:.2f} ps")
        for cell in ("icvara", "kit"):
            rise, fall = figures[f"rise_{cell}_ps"], figures[f"fall_{cell}_ps"]
            print(f"  {cell:7s} rise {rise:7.2f} ps  fall {fall:7.2f} ps  "
                  f"mean {(rise + fall) / 2:7.2f} ps  leakage A=0 "
                  f"{figures[f'leak_{cell}_a0_pw']:8.2f} pW  A=1 "
                  f"{figures[f'leak_{cell}_a1_pw']:8.2f} pW")
    return found


def mean(figures, cell):
    return (figures[f"rise_{cell}_ps"] + figures[f"fall_{cell}_ps"]) / 2


# -----------------------------------------------------------------------------
#  Bench conditions
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_bench_conditions(results, name):
    figures = results[name]
    vdd = corners(CONFIG)[name].vdd
    assert figures["slew_in_ps"] == pytest.approx(SLEW_PS, rel=0.01)
    assert figures["input_low_v"] == pytest.approx(0, abs=1e-6)
    assert figures["input_high_v"] == pytest.approx(vdd, abs=1e-6)
    for cell in ("icvara", "kit"):
        assert figures[f"end_{cell}_v"] == pytest.approx(vdd, abs=0.01 * vdd), \
            f"{cell} output has not settled high at the end of the transient"


# -----------------------------------------------------------------------------
#  Delay at code 0 against the kit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_delay_against_kit(results, name):
    figures = results[name]
    icvara, reference = mean(figures, "icvara"), mean(figures, "kit")
    print(f"\n{name} mean delay icvara_inv_1 {icvara:.2f} ps, sg13g2_inv_1 {reference:.2f} ps, "
          f"ratio {icvara / reference:.4f}")
    assert abs(icvara / reference - 1) <= BUDGET, \
        f"icvara_inv_1 {icvara:.2f} ps is not within {BUDGET:.0%} of sg13g2_inv_1 " \
        f"{reference:.2f} ps"


# each edge on its own, so a swapped rise and fall shows
@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_against_kit(results, name, edge):
    icvara, reference = results[name][f"{edge}_icvara_ps"], results[name][f"{edge}_kit_ps"]
    assert abs(icvara / reference - 1) <= BUDGET, \
        f"{name} {edge}: icvara_inv_1 {icvara:.2f} ps against sg13g2_inv_1 {reference:.2f} ps"


# -----------------------------------------------------------------------------
#  Leakage at code 0 against the kit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("level", [0, 1])
def test_leakage_against_kit(results, name, level):
    icvara = results[name][f"leak_icvara_a{level}_pw"]
    reference = results[name][f"leak_kit_a{level}_pw"]
    print(f"\n{name} leakage A={level}: icvara_inv_1 {icvara:.2f} pW, sg13g2_inv_1 "
          f"{reference:.2f} pW")
    assert reference > 0, f"{name}: sg13g2_inv_1 leakage A={level} is {reference} pW"
    assert abs(icvara / reference - 1) <= LEAKAGE_BAND, \
        f"{name} A={level}: icvara_inv_1 {icvara:.2f} pW against sg13g2_inv_1 {reference:.2f} pW"


# The kit's typical Liberty gives sg13g2_inv_1 82.5 pW with A high and 43.5 pW
# with A low, so the bench's states must order the same way.
@pytest.mark.parametrize("name", CORNERS)
def test_leakage_states_differ(results, name):
    for cell in ("icvara", "kit"):
        low, high = results[name][f"leak_{cell}_a0_pw"], results[name][f"leak_{cell}_a1_pw"]
        assert high > 1.5 * low, f"{name} {cell}: A=1 {high:.2f} pW, A=0 {low:.2f} pW"
