# =============================================================================
#  test_ring_bench.py : ring sweep figures and their failures
# =============================================================================

import math
import shutil

import pytest

from conftest import CASES, ROOT, run_post

POST   = ROOT / "benches" / "ring_post.py"
SUPPLY = 1.2
STEP   = SUPPLY / 33
FIGURES = {"speedup_pct", "least_step_pct", "bias_error_mv", "settle_ns"}


# -----------------------------------------------------------------------------
#  Synthetic deck output
# -----------------------------------------------------------------------------

def codes_of(case):
    """Rows of a case file by code, as lists of words."""
    return {words[0]: words for words in
            (line.split() for line in (CASES / case).read_text().splitlines()) if words}


def step_text(frequency_ghz=1.09, final=(SUPPLY * 29 / 33, SUPPLY * 4 / 33), taus=(1.0, 1.0),
              ripple=0.006, step_ns=5.0, end_ns=18.0, moves=True, code4=True, runs=True):
    """A step file as the deck writes it: time, CODE[4], CODE[5], VBP, VBN
    and OUT, with VBP and VBN settling exponentially onto final from the
    middle of CODE[4]'s 20 ps rise, a ripple at the ring frequency on both,
    and 2 ps samples."""
    lines = []
    signs = (1, -1)
    middle = step_ns + 0.01
    for index in range(int(20.0 / 0.002) + 1):
        time = index * 0.002
        code4_level = SUPPLY * min(1, max(0, (time - step_ns) / 0.02)) if code4 else 0.0
        code5_level = SUPPLY * min(1, max(0, (time - end_ns) / 0.02))
        phase = math.sin(2 * math.pi * frequency_ghz * time)
        biases = []
        for target, tau, sign in zip(final, taus, signs):
            away = STEP if moves else 0.0
            if time > middle:
                away *= math.exp(-(time - middle) / tau)
            biases.append(target + sign * away + ripple * phase)
        out = SUPPLY / 2 * (1 + phase) if runs else 0.0
        lines.append(" ".join(f"{value:.9e}" for value in
                              (time * 1e-9, code4_level, code5_level, *biases, out)))
    return "\n".join(lines) + "\n"


CLEAN_STEP = step_text()


def post(folder):
    return run_post(POST, folder=folder)


def run_case(tmp_path, case=None, codes=None, step=CLEAN_STEP):
    """Run the post script on a codes file, or its text, and a step file."""
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "ring_codes.txt")
    else:
        (tmp_path / "ring_codes.txt").write_text(codes)
    if step is not None:
        (tmp_path / "ring_step.txt").write_text(step)
    return post(tmp_path)


def figures(tmp_path, case=None, codes=None, step=CLEAN_STEP):
    code, found, message = run_case(tmp_path, case, codes, step)
    assert code == 0, message
    assert set(found) == FIGURES
    return found


def with_bias(offsets):
    """The clean case with VBP and VBN of some codes moved, in mV."""
    rows = codes_of("ring_clean.txt")
    for code, (offset_p, offset_n) in offsets.items():
        words = rows[str(code)]
        words[2] = f"{float(words[2]) + offset_p / 1000:.6f}"
        words[3] = f"{float(words[3]) + offset_n / 1000:.6f}"
    return "\n".join(" ".join(words) for words in rows.values()) + "\n"


# -----------------------------------------------------------------------------
#  Frequency figures
# -----------------------------------------------------------------------------

def test_clean_sweep(tmp_path):
    found = figures(tmp_path, "ring_clean.txt")
    assert found["speedup_pct"] == pytest.approx(15.0, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(100 * 0.010 / 1.050, abs=1e-4)
    assert found["bias_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("case, speedup, least_step", [
    ("ring_dip_early.txt", 12.0, -100 * 0.005 / 1.040),
    ("ring_dip_late.txt",  12.0, -100 * 0.010 / 1.100),
    ("ring_dip_first.txt", 11.0, -1.0),
    ("ring_dip_last.txt",  11.5, -100 * 0.005 / 1.120),
    ("ring_step_short.txt", 12.5, 0.49),
])
def test_least_step(tmp_path, case, speedup, least_step):
    found = figures(tmp_path, case)
    assert found["speedup_pct"] == pytest.approx(speedup, abs=1e-4)
    assert found["least_step_pct"] == pytest.approx(least_step, abs=1e-4)


# -----------------------------------------------------------------------------
#  Bias error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, error", [
    ({5: (0.0, 8.1)},              8.1),
    ({5: (0.0, 7.9)},              7.9),
    ({2: (-8.1, 0.0)},             8.1),
    ({2: (-7.9, 0.0)},             7.9),
    ({0: (5.0, 0.0), 7: (0.0, -3.0)}, 5.0),
    ({0: (3.0, 0.0), 7: (0.0, -5.0)}, 5.0),
    ({6: (-4.0, 6.0)},             6.0),
    ({6: (-6.0, 4.0)},             6.0),
])
def test_bias_error_is_the_worst_of_both_nets(tmp_path, offsets, error):
    found = figures(tmp_path, codes=with_bias(offsets))
    assert found["bias_error_mv"] == pytest.approx(error, abs=2e-3)


def test_bias_error_follows_the_supply(tmp_path):
    text = with_bias({}).replace("vdd 1.2", "vdd 1.08")
    found = figures(tmp_path, codes=text)

    # code 0's VBP, written for 1.2 V, lies 120 mV above a supply of 1.08 V
    assert found["bias_error_mv"] == pytest.approx(120.0, abs=2e-3)


# -----------------------------------------------------------------------------
#  Settling
# -----------------------------------------------------------------------------

# One-period mean of an exponential: its excess over a quarter step ends at
# tau ln(4 sinh(x) / x), with x half a period over tau.
def settle_time(tau, frequency_ghz=1.09):
    half = 0.5 / frequency_ghz / tau
    return tau * math.log(4 * math.sinh(half) / half)


@pytest.mark.parametrize("taus, slower", [
    ((1.0, 0.5), 1.0),
    ((0.5, 1.0), 1.0),
    ((1.5, 1.2), 1.5),
    ((1.2, 1.5), 1.5),
])
def test_settling_is_the_slower_net(tmp_path, taus, slower):
    found = figures(tmp_path, "ring_clean.txt", step=step_text(taus=taus))
    assert found["settle_ns"] == pytest.approx(settle_time(slower), abs=0.003)


def test_ripple_under_a_quarter_step_is_averaged_out(tmp_path):
    quiet = figures(tmp_path, "ring_clean.txt", step=step_text(ripple=0.0))
    rippled = figures(tmp_path, "ring_clean.txt", step=step_text(ripple=0.02))
    assert rippled["settle_ns"] == pytest.approx(quiet["settle_ns"], abs=0.01)


@pytest.mark.parametrize("step, says", [
    (step_text(taus=(1.0, 20.0)), "VBN is not within a quarter step"),
    (step_text(taus=(20.0, 1.0)), "VBP is not within a quarter step"),
    (step_text(moves=False),      "VBP never lies a quarter step from its final mean"),
    (step_text(code4=False),      "CODE[4] never rises"),
    (step_text(step_ns=0.2),      "less than a ring period on either side of the step"),
    (step_text(runs=False),       "OUT does not oscillate after the step"),
    (None,                        "ring_step.txt does not exist"),
    ("0 0 0 1.2 0 0.6\n0 0 1.2 0\n", "2: 4 values, not the 6"),
    ("1e-12 0 0 1.2 0 0.6\n0 0 0 1.2 0 0.6\n", "2: time 0.0 runs back"),
    ("0 0 0 1.2 nan 0.6\n", "1: the line has nan, not a number"),
])
def test_bad_step_file_fails(tmp_path, step, says):
    code, found, message = run_case(tmp_path, "ring_clean.txt", step=step)
    assert code != 0
    assert not found
    assert says in message


# -----------------------------------------------------------------------------
#  Codes files that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("ring_missing_code.txt",       "no figures for code 4"),
    ("ring_failed_measure.txt",     "code 3 has no figures; its measure failed"),
    ("ring_failed_word.txt",        "code 3 has 'failed', not a number"),
    ("ring_failed_nan.txt",         "code 3 has nan, not a number"),
    ("ring_garbled.txt",            "'3 1.060 GHz' is not a code, a frequency and two bias"),
    ("ring_duplicate.txt",          "code 5 is given twice"),
    ("ring_code_past.txt",          "code 8 is outside 0 to 7"),
    ("ring_code_below.txt",         "'-1 0.980 1.236364 -0.036364' is not a code"),
    ("ring_frequency_zero.txt",     "code 3 has 0.0, not a frequency"),
    ("ring_frequency_negative.txt", "code 3 has -1.06, not a frequency"),
])
def test_bad_sweep_fails(tmp_path, case, says):
    code, found, message = run_case(tmp_path, case)
    assert code != 0
    assert not found
    assert says in message


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("vdd 1.2\n", ""),            "no supply line"),
    (lambda text: text.replace("vdd 1.2", "vdd 1.2 V"),     "is not the supply"),
    (lambda text: text + "vdd 1.2\n",                        "the supply is given twice"),
    (lambda text: text.replace("vdd 1.2", "vdd 0"),         "the supply is 0.0 V"),
    (lambda text: text.replace("3 1.060 1.090909 0.109091", "3 past_dwell"),
     "the five periods of code 3 run past its dwell"),
    (lambda text: text.replace("4 1.090 1.054545", "4 1.090 1.05x"),
     "code 4 has '1.05x', not a number"),
])
def test_bad_line_fails(tmp_path, change, says):
    code, found, message = run_case(tmp_path, codes=change((CASES / "ring_clean.txt").read_text()))
    assert code != 0
    assert not found
    assert says in message


def test_missing_file_fails(tmp_path):
    code, found, message = post(tmp_path)
    assert code != 0
    assert not found
    assert "does not exist" in message


def test_no_file_named_fails():
    code, found, message = run_post(POST)
    assert code != 0
    assert "SIGNOFF_DIR" in message
