# =============================================================================
#  test_review_benches.py : review RC deck against the closed-form answer
# =============================================================================

import math

import numpy
import pytest

from icvara.spice import SpiceError, measures, run

from conftest import ROOT

DECK = ROOT / "benches" / "review" / "shared_ladder_taps.sp"
WANTED = ["shared_2ns", "shared_12ns", "main_12ns", "alone_12ns", "alone_96pct"]
R_TAP, R_SWITCH, C_FEEDBACK, C_MAIN = 1.9e3, 600.0, 1.5e-12, 20e-12


def shared_tap(time):
    """Feedback and main net after a 1 V step, tap node eliminated."""
    g_tap, g_switch = 1 / R_TAP, 1 / R_SWITCH
    g_node = g_tap + 2 * g_switch
    share = g_switch * g_switch / g_node
    system = numpy.array([[share - g_switch, share], [share, share - g_switch]])
    system /= numpy.array([[C_FEEDBACK], [C_MAIN]])
    drive = g_switch * g_tap / g_node / numpy.array([C_FEEDBACK, C_MAIN])
    final = numpy.linalg.solve(system, -drive)
    values, vectors = numpy.linalg.eig(system)
    weights = numpy.linalg.solve(vectors, -final)
    return final + vectors @ (weights * numpy.exp(values * time))


def test_deck_against_closed_form(tmp_path):
    got = run(DECK, tmp_path, WANTED)
    tau = (R_TAP + R_SWITCH) * C_FEEDBACK
    assert got["alone_12ns"] == pytest.approx(1 - math.exp(-12e-9 / tau), abs=2e-3)
    assert got["alone_96pct"] == pytest.approx(tau * math.log(25), rel=1e-2)
    for name, time, net in (("shared_2ns", 2e-9, 0), ("shared_12ns", 12e-9, 0),
                            ("main_12ns", 12e-9, 1)):
        assert got[name] == pytest.approx(shared_tap(time)[net], abs=2e-3), name


def test_missing_measure_fails():
    with pytest.raises(SpiceError, match="no value for alone_12ns"):
        measures("shared_12ns = 3.69e-01\n", ["shared_12ns", "alone_12ns"])


def test_garbled_measure_fails():
    with pytest.raises(SpiceError, match="'failed', not a number"):
        measures("alone_12ns = failed\n", ["alone_12ns"])


def test_failed_deck_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken deck\nr1 a 0 {undefined}\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        run(broken, tmp_path / "run", ["alone_12ns"])
