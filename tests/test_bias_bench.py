# =============================================================================
#  test_bias_bench.py : bias and junction sweep figures and their failures
# =============================================================================

import sys

import pytest

from conftest import CASES, ROOT, run_post as post

BIAS     = ROOT / "benches" / "bias_post.py"
JUNCTION = ROOT / "benches" / "junction_post.py"

sys.path.insert(0, str(ROOT / "benches"))
import junction_post  # noqa: E402


def bias(case):
    code, found, message = post(BIAS, CASES / case)
    assert code == 0, message
    assert set(found) == {"speedup_pct", "least_step_pct"}
    return found


def junction(case):
    code, found, message = post(JUNCTION, CASES / case)
    assert code == 0, message
    return found


# -----------------------------------------------------------------------------
#  Bias sweep figures
# -----------------------------------------------------------------------------

# mean delays 100 down to 93 ps in 1 ps steps; the first step is the least share
def test_clean_sweep():
    found = bias("bias_clean.txt")
    assert found["speedup_pct"] == pytest.approx(100 * (100 / 93 - 1), abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(100 * 1 / 100, abs=1e-4)


# steps shrink to 0.4 ps between codes 6 and 7, the least step at the top
def test_least_step_at_the_last_code():
    found = bias("bias_narrowing.txt")
    assert found["speedup_pct"] == pytest.approx(100 * (100 / 90.6 - 1), abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(100 * 0.4 / 91.0, abs=1e-4)


def test_dip_between_codes_0_and_1():
    found = bias("bias_dip_first.txt")
    assert found["least_step_pct"] == pytest.approx(-100 * 0.5 / 100, abs=1e-4)
    assert found["least_step_pct"] < 0.5


def test_dip_between_codes_6_and_7():
    found = bias("bias_dip_last.txt")
    assert found["speedup_pct"] == pytest.approx(100 * (100 / 94.2 - 1), abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-100 * 0.2 / 94, abs=1e-4)


# a bias that slows the cell gives a negative speed-up and every step negative
def test_sweep_in_the_wrong_sense():
    found = bias("bias_rising.txt")
    assert found["speedup_pct"] == pytest.approx(100 * (93 / 100 - 1), abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-100 * 1 / 93, abs=1e-4)


def test_delays_from_signoff_folder(tmp_path):
    (tmp_path / "bias_delays.txt").write_text((CASES / "bias_clean.txt").read_text())
    code, found, message = post(BIAS, folder=tmp_path)
    assert code == 0, message
    assert found["speedup_pct"] == pytest.approx(100 * (100 / 93 - 1), abs=1e-4)


@pytest.mark.parametrize("case, says", [
    ("bias_failed_measure.txt", "code 3 has 1 of two delays"),
    ("bias_failed_word.txt",    "code 6 has 'failed'"),
    ("bias_missing_code.txt",   "no delays for code 5"),
    ("bias_garbled.txt",        "'3 92.000 ps 102.000' is not a code and two delays"),
    ("bias_duplicate.txt",      "code 4 is given twice"),
    ("bias_zero_delay.txt",     "code 2 has 0.0, not a delay"),
    ("bias_code_past.txt",      "code 8 is outside 0 to 7"),
])
def test_bad_bias_sweep_fails(case, says):
    code, found, message = post(BIAS, CASES / case)
    assert code != 0
    assert not found
    assert says in message


def test_missing_delay_file_fails(tmp_path):
    code, found, message = post(BIAS, folder=tmp_path)
    assert code != 0 and not found
    assert "does not exist" in message


def test_no_delay_file_named_fails():
    code, found, message = post(BIAS)
    assert code != 0
    assert "SIGNOFF_DIR" in message


# -----------------------------------------------------------------------------
#  Junction sweep figures
# -----------------------------------------------------------------------------

WIDTH_UM = 0.74 + 1.12


def test_drawn_width_of_the_inverter():
    assert junction_post.drawn_width(ROOT / "cells" / "icvara_inv_1.cdl") == \
        pytest.approx(WIDTH_UM)


# state 0 carries 0.7 and 0.07 nA at code 7, state 1 -0.35 and 0.14 nA
@pytest.mark.parametrize("case", ["junction_state0_worse.txt", "junction_state1_worse.txt"])
def test_worse_state_is_taken(case):
    found = junction(case)
    assert found["width_um"] == pytest.approx(WIDTH_UM)
    assert found["na_per_um"] == pytest.approx((0.7 + 0.07) / WIDTH_UM, rel=1e-5)
    assert found["na_per_um_b7"] == found["na_per_um"]
    assert found["na_per_um_b2"] == pytest.approx((0.2 + 0.02) / WIDTH_UM, rel=1e-5)


# a current out of the VBP source counts by its size, as one into it
def test_reverse_current_counts_by_size():
    currents = {(code, state): (0.0, 0.0) for code in range(8) for state in (0, 1)}
    currents[7, 1] = (-0.9, 0.1)
    currents[7, 0] = (0.5, 0.1)
    per_code = junction_post.figures(currents, 2.0)
    assert per_code[7] == pytest.approx(0.5)


@pytest.mark.parametrize("case, says", [
    ("junction_failed_measure.txt", "code 7 state 1 has 1 of two currents"),
    ("junction_missing_state.txt",  "no currents for code/state 7/1"),
    ("junction_garbled.txt",        "code 2 state 0 has 3 of two currents"),
    ("junction_duplicate.txt",      "code 3 state 1 is given twice"),
    ("junction_nan.txt",            "code 3 state 0 has nan"),
    ("junction_state_past.txt",     "code 2 state 2 is outside"),
])
def test_bad_junction_sweep_fails(case, says):
    code, found, message = post(JUNCTION, CASES / case)
    assert code != 0
    assert not found
    assert says in message


def test_missing_current_file_fails(tmp_path):
    code, found, message = post(JUNCTION, folder=tmp_path)
    assert code != 0 and not found
    assert "does not exist" in message


def test_cell_without_mosfet_fails():
    with pytest.raises(junction_post.SweepError, match="holds no MOSFET"):
        junction_post.drawn_width(ROOT / "cells" / "icvara_tap_1.cdl", "icvara_tap_1")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(junction_post.SweepError, match="icvara_inv_1.cdl"):
        junction_post.drawn_width(tmp_path / "icvara_inv_1.cdl")
