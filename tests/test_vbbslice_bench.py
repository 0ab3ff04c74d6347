# =============================================================================
#  test_vbbslice_bench.py : Vbb slice sweep figures and their failures
# =============================================================================

import sys

import pytest

from conftest import ROOT, run_post

POST = ROOT / "benches" / "vbbslice_post.py"

sys.path.insert(0, str(ROOT / "benches"))
import vbbslice_post  # noqa: E402

VDD        = 1.2
LEAKAGE_UA = 0.012                  # off pins' share of each load, cancelled by the load step
OFFSET_MV  = 0.004                  # drop that leakage adds at both loads
ERRORS_MV  = (-0.5, 0.5)            # VBP and VBN error at every code not named
RON_OHM    = (300.0, 250.0)         # PMOS and NMOS at every code not named
OFF_NA     = 1.25


def lines(errors=None, ron=None, vdd=VDD):
    """Deck lines of a sweep; errors and ron by code override the defaults."""
    errors, ron = errors or {}, ron or {}
    found = []
    for code in range(8):
        perror, nerror = errors.get(code, ERRORS_MV)
        pmos, nmos = ron.get(code, RON_OHM)
        ptap, ntap = vdd * (1 - code / 33), vdd * code / 33
        for load in (1, 3):
            ppass, npass = load - LEAKAGE_UA, load + LEAKAGE_UA
            pdrop = pmos * ppass * 1e-3 + OFFSET_MV
            ndrop = nmos * npass * 1e-3 + OFFSET_MV
            values = (vdd, ptap + 1e-3 * perror, ntap + 1e-3 * nerror, ptap, ntap,
                      pdrop, ndrop, ppass, npass, OFF_NA * (1 + code / 8))
            found.append(f"{code} {load} " + " ".join(f"{value:.10g}" for value in values))
    return found


def write(folder, rows):
    path = folder / vbbslice_post.FILE
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(folder, rows):
    code, found, message = run_post(POST, write(folder, rows))
    assert code == 0, message
    return found


def fails(folder, rows, says):
    code, found, message = run_post(POST, write(folder, rows))
    assert code != 0
    assert not found
    assert says in message


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def test_clean_sweep(tmp_path):
    found = figures(tmp_path, lines())
    assert found["tap_error_mv"] == pytest.approx(0.5, abs=1e-5)
    assert found["ron_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert found["off_junction_na"] == pytest.approx(OFF_NA * (1 + 7 / 8), rel=1e-5)
    assert found["vbp_b7_mv"] == pytest.approx(1e3 * VDD * 26 / 33 - 0.5, abs=1e-3)
    assert found["vbn_b3_mv"] == pytest.approx(1e3 * VDD * 3 / 33 + 0.5, abs=1e-3)
    assert found["ron_nmos_b4_ohm"] == pytest.approx(250.0, rel=1e-6)


# the ideal levels follow the supply that the deck wrote
def test_sweep_at_low_supply(tmp_path):
    found = figures(tmp_path, lines(errors={5: (-3.0, 2.0)}, vdd=1.08))
    assert found["tap_error_mv"] == pytest.approx(3.0, abs=1e-5)
    assert found["vbp_b5_mv"] == pytest.approx(1e3 * 1.08 * 28 / 33 - 3.0, abs=1e-3)


@pytest.mark.parametrize("error, over", [(8.001, True), (7.999, False), (-8.001, True)])
def test_tap_error_at_the_limit(tmp_path, error, over):
    found = figures(tmp_path, lines(errors={6: (error, 1.0)}))
    assert found["tap_error_mv"] == pytest.approx(abs(error), abs=1e-5)
    assert (found["tap_error_mv"] > 8) == over


# VBP worse in one order, VBN in the other, at two codes
@pytest.mark.parametrize("errors, worst", [
    ({2: (-4.2, 3.1), 7: (2.0, -2.5)}, 4.2),
    ({2: (3.1, -4.2), 7: (-2.5, 2.0)}, 4.2),
    ({2: (1.0, 1.5), 7: (-2.5, 5.6)}, 5.6),
    ({2: (1.5, 1.0), 7: (5.6, -2.5)}, 5.6),
])
def test_worst_of_both_nets(tmp_path, errors, worst):
    found = figures(tmp_path, lines(errors=errors))
    assert found["tap_error_mv"] == pytest.approx(worst, abs=1e-5)


@pytest.mark.parametrize("ron, worst", [
    ({7: (420.0, 380.0)}, 420.0),
    ({7: (380.0, 420.0)}, 420.0),
    ({1: (610.0, 200.0), 6: (200.0, 590.0)}, 610.0),
    ({1: (200.0, 590.0), 6: (610.0, 200.0)}, 610.0),
])
def test_worse_of_pmos_and_nmos(tmp_path, ron, worst):
    found = figures(tmp_path, lines(ron=ron))
    assert found["ron_ohm"] == pytest.approx(worst, rel=1e-6)


def test_ron_just_past_the_limit(tmp_path):
    found = figures(tmp_path, lines(ron={7: (600.06, 500.0)}))
    assert found["ron_ohm"] == pytest.approx(600.06, rel=1e-6)
    assert found["ron_ohm"] > 600


def test_taps_from_signoff_folder(tmp_path):
    write(tmp_path, lines())
    code, found, message = run_post(POST, folder=tmp_path)
    assert code == 0, message
    assert found["ron_ohm"] == pytest.approx(300.0, rel=1e-6)


# -----------------------------------------------------------------------------
#  Inputs that must fail
# -----------------------------------------------------------------------------

def replaced(number, text):
    rows = lines()
    rows[number] = text
    return rows


def test_failed_measure_fails(tmp_path):
    row = lines()[7].split()
    fails(tmp_path, replaced(7, " ".join(row[:-3])), "code 3 load 3 has 7 of 10 values")


def test_missing_code_fails(tmp_path):
    rows = [row for row in lines() if not row.startswith("5 ")]
    fails(tmp_path, rows, "no values for code/load 5/1 5/3")


def test_missing_load_fails(tmp_path):
    fails(tmp_path, lines()[:-1], "no values for code/load 7/3")


def test_garbled_line_fails(tmp_path):
    row = lines()[4].split()
    garbled = " ".join([*row[:4], "V", *row[4:]])
    fails(tmp_path, replaced(4, garbled), f"'{garbled}' is not a code, a load and 10 values")


def test_line_without_code_fails(tmp_path):
    fails(tmp_path, replaced(0, "vbp = 1.19979"), "'vbp = 1.19979' is not a code")


def test_code_given_twice_fails(tmp_path):
    rows = lines()
    fails(tmp_path, [*rows, rows[9]], "code 4 load 3 is given twice")


@pytest.mark.parametrize("word, says", [("failed", "code 2 load 1 has 'failed', not a number"),
                                        ("nan", "code 2 load 1 has nan"),
                                        ("inf", "code 2 load 1 has inf")])
def test_non_number_fails(tmp_path, word, says):
    row = lines()[4].split()
    row[5] = word
    fails(tmp_path, replaced(4, " ".join(row)), says)


@pytest.mark.parametrize("head, says", [("8 1", "code 8 load 1 is outside"),
                                        ("3 2", "code 3 load 2 is outside")])
def test_code_or_load_outside_fails(tmp_path, head, says):
    row = lines()[6].split()
    fails(tmp_path, replaced(6, " ".join([*head.split(), *row[2:]])), says)


def test_zero_supply_fails(tmp_path):
    row = lines()[2].split()
    row[2] = "0"
    fails(tmp_path, replaced(2, " ".join(row)), "code 1 load 1 has a supply of 0.0 V")


# the selected device must carry the load step, and its drop must grow with it
def test_pass_current_not_stepped_fails(tmp_path):
    first, second = lines()[12].split(), lines()[13].split()
    second[10] = first[10]
    fails(tmp_path, replaced(13, " ".join(second)), "code 6 NMOS pass current moved by 0 uA")


def test_falling_drop_fails(tmp_path):
    first, second = lines()[14].split(), lines()[15].split()
    second[7] = str(float(first[7]) - 0.1)
    fails(tmp_path, replaced(15, " ".join(second)), "code 7 PMOS has")


def test_missing_tap_file_fails(tmp_path):
    code, found, message = run_post(POST, folder=tmp_path)
    assert code != 0 and not found
    assert "does not exist" in message


def test_empty_tap_file_fails(tmp_path):
    fails(tmp_path, [""], "no values for code/load 0/1")


def test_no_tap_file_named_fails():
    code, found, message = run_post(POST)
    assert code != 0
    assert "SIGNOFF_DIR" in message
