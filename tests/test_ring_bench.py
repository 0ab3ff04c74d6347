# =============================================================================
#  test_ring_bench.py : ring sweep figures and their failures
# =============================================================================

import pytest

from conftest import CASES, ROOT, run_post

POST = ROOT / "benches" / "ring_post.py"


def post(*arguments, folder=None):
    return run_post(POST, *arguments, folder=folder)


def figures(case):
    code, found, message = post(CASES / case)
    assert code == 0, message
    assert set(found) == {"speedup_pct", "least_step_pct"}
    return found


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def test_clean_sweep():
    found = figures("ring_clean.txt")
    assert found["speedup_pct"] == pytest.approx(15.0, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(100 * 0.010 / 1.050, abs=1e-4)


def test_dip_between_codes_2_and_3():
    found = figures("ring_dip_early.txt")
    assert found["speedup_pct"] == pytest.approx(12.0, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-100 * 0.005 / 1.040, abs=1e-4)


def test_dip_between_codes_5_and_6():
    found = figures("ring_dip_late.txt")
    assert found["speedup_pct"] == pytest.approx(12.0, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-100 * 0.010 / 1.100, abs=1e-4)


def test_dip_between_codes_0_and_1():
    found = figures("ring_dip_first.txt")
    assert found["speedup_pct"] == pytest.approx(11.0, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-1.0, abs=1e-4)


def test_dip_between_codes_6_and_7():
    found = figures("ring_dip_last.txt")
    assert found["speedup_pct"] == pytest.approx(11.5, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(-100 * 0.005 / 1.120, abs=1e-4)


def test_step_just_below_half_percent():
    found = figures("ring_step_short.txt")
    assert found["speedup_pct"] == pytest.approx(12.5, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(0.49, abs=1e-4)


def test_file_from_signoff_folder(tmp_path):
    (tmp_path / "ring_frequencies.txt").write_text((CASES / "ring_clean.txt").read_text())
    code, found, message = post(folder=tmp_path)
    assert code == 0, message
    assert found["speedup_pct"] == pytest.approx(15.0, abs=1e-4)


# -----------------------------------------------------------------------------
#  Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("ring_missing_code.txt",       "no frequency for code 4"),
    ("ring_failed_measure.txt",     "code 3 has no frequency"),
    ("ring_failed_word.txt",        "code 3 has 'failed'"),
    ("ring_failed_nan.txt",         "code 3 has nan"),
    ("ring_garbled.txt",            "'3 1.060 GHz' is not a code and a frequency"),
    ("ring_duplicate.txt",          "code 5 is given twice"),
    ("ring_code_past.txt",          "code 8 is outside 0 to 7"),
    ("ring_code_below.txt",         "'-1 0.980' is not a code and a frequency"),
    ("ring_frequency_zero.txt",     "code 3 has 0.0, not a frequency"),
    ("ring_frequency_negative.txt", "code 3 has -1.06, not a frequency"),
])
def test_bad_sweep_fails(case, says):
    code, found, message = post(CASES / case)
    assert code != 0
    assert not found
    assert says in message


def test_missing_file_fails(tmp_path):
    code, found, message = post(folder=tmp_path)
    assert code != 0
    assert not found
    assert "does not exist" in message


def test_no_file_named_fails():
    code, found, message = post()
    assert code != 0
    assert "SIGNOFF_DIR" in message
