# =============================================================================
#  test_ladder_liberty.py : Liberty of the Vbb generator cells
# =============================================================================

import re

import pytest

from icvara import characterise, liberty
from icvara.characterise import LADDER_ENDS, CharacterisationError

from conftest import ROOT

CONFIG    = ROOT / "signoff" / "icvara.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "lef" / "{cell}.lef"
SLICE     = "icvara_vbbslice_1"
SPAN      = "icvara_vbbspan_1"
SLICE_PORTS = "SEL PT PB NT NB VDD VSS VBP VBN"


@pytest.fixture(scope="module")
def corners():
    return characterise.corners(CONFIG)


def netlist(tmp_path, ports=SLICE_PORTS):
    path = tmp_path / f"{SLICE}.spice"
    path.write_text(f".subckt {SLICE} {ports}\n.ends {SLICE}\n")
    return path


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run signoff extract first")
    return path


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------

def test_slice_decks_hold_each_end_at_its_bias(tmp_path, corners):
    corner = corners["tt_b3"]
    work, inputs = characterise.tasks(SLICE, netlist(tmp_path), corner, tmp_path / "work")
    assert inputs == ["SEL"]
    assert [name for name, *_ in work] == ["ends", "SEL"]
    vbp, vbn = corner.voltages["VBP"], corner.voltages["VBN"]
    for _, _, deck, _ in work:
        for end, level in (("pt", vbp), ("pb", vbp), ("nt", vbn), ("nb", vbn)):
            assert re.search(rf"^vend{end} {end.upper()} 0 (dc )?{level:.6g}\b", deck, re.M), end
    assert vbp == pytest.approx(1.2 * (1 - 3 / 33)) and vbn == pytest.approx(1.2 * 3 / 33)


def test_span_has_only_the_ends_deck(tmp_path, corners):
    path = tmp_path / f"{SPAN}.spice"
    path.write_text(f".subckt {SPAN} T B VDD VSS VBP VBN\n.ends\n")
    work, inputs = characterise.tasks(SPAN, path, corners["ss_b7"], tmp_path / "work")
    assert inputs == [] and [name for name, *_ in work] == ["ends"]


def test_ladder_cell_without_an_end_fails(tmp_path, corners):
    with pytest.raises(CharacterisationError, match="lacks pins NB"):
        characterise.tasks(SLICE, netlist(tmp_path, "SEL PT PB NT VDD VSS VBP VBN"),
                           corners["tt_b0"], tmp_path / "work")


def test_missing_ladder_netlist_fails(tmp_path, corners):
    with pytest.raises(CharacterisationError, match="run signoff extract first"):
        characterise.tasks(SLICE, tmp_path / "none.spice", corners["tt_b0"], tmp_path)


# -----------------------------------------------------------------------------
#  Assembly
# -----------------------------------------------------------------------------

def results(q1=3e-15, q2=-2e-15, ends=-4e-15):
    found = {"ends": {f"pin_c_{end.lower()}": ends for end in LADDER_ENDS[SLICE]},
             "SEL": {"pin_q1": q1 * 1.2, "pin_q2": q2 * 1.2}}
    return found


def test_slice_pins_and_capacitance(corners):
    cell = characterise.assemble(SLICE, corners["tt_b0"], str(LEF).format(cell=SLICE),
                                 ["SEL"], results())
    assert cell.dont_use and cell.leakage == {}
    pins = {pin.name: pin for pin in cell.pins}
    assert [pins[name].direction for name in ("SEL", "PT", "PB", "NT", "NB")] == \
        ["input", "inout", "inout", "inout", "inout"]
    assert pins["SEL"].rise_capacitance == pytest.approx(0.003)
    assert pins["SEL"].fall_capacitance == pytest.approx(0.002)
    assert pins["NB"].rise_capacitance == pytest.approx(0.004)


@pytest.mark.parametrize("found, says", [
    (results(q1=0.0), "SEL at tt_b0: capacitance is not positive"),
    (results(q2=1e-18), "SEL at tt_b0: capacitance is not positive"),
    (results(ends=1e-18), "PT at tt_b0: capacitance"),
])
def test_capacitance_not_positive_fails(corners, found, says):
    with pytest.raises(CharacterisationError, match=says):
        characterise.assemble(SLICE, corners["tt_b0"], str(LEF).format(cell=SLICE), ["SEL"],
                              found)


def test_capacitance_just_above_zero_passes(corners):
    cell = characterise.assemble(SLICE, corners["tt_b0"], str(LEF).format(cell=SLICE),
                                 ["SEL"], results(q1=1e-21, q2=-1e-21, ends=-1e-21))
    assert min(pin.rise_capacitance for pin in cell.pins) > 0


def test_ladder_cell_in_liberty(tmp_path):
    pins = [liberty.Pin("T", "inout", rise_capacitance=0.0041, fall_capacitance=0.0041),
            liberty.Pin("B", "inout", rise_capacitance=0.0042, fall_capacitance=0.0042)]
    library = liberty.Library("icvara_tt_1p20V_25C_b0", 1.2, 25,
                              {"VDD": 1.2, "VSS": 0, "VBP": 1.2, "VBN": 0},
                              [liberty.Cell(SPAN, 90.72, pins, {}, dont_use=True)])
    path = tmp_path / "span.lib"
    liberty.write(library, path)
    text = path.read_text()
    assert "dont_use : true;" in text and "leakage" not in text.split(f"cell ({SPAN})")[1]
    cell, = liberty.parse(text).find("cell", SPAN)
    directions = {pin.arguments[0]: pin.attributes["direction"] for pin in cell.find("pin")}
    assert directions == {"T": "inout", "B": "inout"}


# -----------------------------------------------------------------------------
#  Second calculations on the extracted netlists
# -----------------------------------------------------------------------------

def _elements(path, cell):
    """Resistors and capacitors of a flat extracted subcircuit, by kind."""
    resistors, capacitors, ports = [], [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Xx" and "rppd" in words:
            resistors.append(words[1:3])
        elif words[0][0] in "Cc":
            value = words[3].lower().replace("f", "e-15").replace("p", "e-12")
            capacitors.append((words[1], words[2], float(value)))
    return ports, resistors, capacitors


def segment_form(corner, folder):
    """The rppd model's own capacitance of one unit segment as a quadratic
    form in its end swings: alpha for one end alone, gamma for the cross
    term, from one segment driven at one end and at both."""
    lines = [f"* unit segment capacitance", *characterise.header(corner),
             "vdrive t 0 dc 0.5 ac 1", "vheld b 0 0", "vwell w 0 1.2",
             "xr t b w rppd w=0.8u l=0.815u", ".control", "set num_threads=1",
             "ac lin 1 1e6 1e6",
             "let cap = -imag(i(vdrive)) / (2 * pi * 1e6)", "echo pin_c_one = $&cap",
             "alter @vheld[acmag] = 1", "ac lin 1 1e6 1e6",
             "let cap = -imag(i(vdrive) + i(vheld)) / (2 * pi * 1e6)", "echo pin_c_both = $&cap",
             "quit", ".endc", ".end"]
    found = characterise.read_measures(characterise.run("\n".join(lines) + "\n", folder),
                                       ["pin_c_one", "pin_c_both"], "segment")
    alpha = found["pin_c_one"]
    return alpha, found["pin_c_both"] / 2 - alpha


def test_span_end_capacitance_against_the_ladder_division(tmp_path, corners):
    """Im(Y)/w at a low frequency is the sum of each capacitance times the
    square of the share of the end's swing that it sees: the extracted
    wiring capacitors, and the rppd model's own capacitance per segment."""
    corner = corners["tt_b0"]
    path = extracted(SPAN)
    ports, resistors, capacitors = _elements(path, SPAN)
    assert len(resistors) == 17

    # share of T's swing along the chain, B held: equal unit segments
    share = {"T": 1.0}
    chain, net, left = [], "T", list(resistors)
    for step in range(1, 18):
        segment = next(pair for pair in left if net in pair)
        left.remove(segment)
        following = next(end for end in segment if end != net)
        share[following] = 1 - step / 17
        chain.append((net, following))
        net = following
    assert net == "B" and not left

    alpha, gamma = segment_form(corner, tmp_path / "segment")
    wiring = sum(value * (share.get(a, 0.0) - share.get(b, 0.0)) ** 2
                 for a, b, value in capacitors)
    model = sum(alpha * (share[a] ** 2 + share[b] ** 2) + 2 * gamma * share[a] * share[b]
                for a, b in chain)

    work, _ = characterise.tasks(SPAN, path, corner, tmp_path)
    name, folder, deck, wanted = work[0]
    found = characterise.read_measures(characterise.run(deck, folder), wanted, name)
    simulated = -found["pin_c_t"]
    print(f"span T: {simulated * 1e15:.3f} fF simulated, {(wiring + model) * 1e15:.3f} fF "
          f"by the division ({wiring * 1e15:.3f} wiring, {model * 1e15:.3f} rppd model)")
    assert simulated == pytest.approx(wiring + model, rel=0.05)


def test_select_capacitance_against_small_signal_sweep(tmp_path, corners):
    """The charge over a full ramp equals the mean small-signal capacitance
    over the swing when the ramp is slow against the cell."""
    corner = corners["ss_b0"]
    path = extracted(SLICE)
    work, _ = characterise.tasks(SLICE, path, corner, tmp_path / "char")
    name, folder, deck, wanted = next(item for item in work if item[0] == "SEL")
    found = characterise.read_measures(characterise.run(deck, folder), wanted, name)
    capacitance = (found["pin_q1"] - found["pin_q2"]) / 2 / corner.vdd

    order = characterise.ports(path, SLICE)
    ends = LADDER_ENDS[SLICE]
    levels = [corner.vdd * k / 10 for k in range(11)]
    lines = [f"* {SLICE} select small-signal sweep", *characterise.header(corner),
             f".include {path.resolve()}", characterise.instance(SLICE, order),
             *characterise.supplies(corner)]
    lines += [f"vend{end.lower()} {end} 0 {corner.voltages[level]:.6g}"
              for end, level in ends.items()]
    lines += ["vsel SEL 0 dc 0 ac 1", ".control", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter vsel dc = {level:.6g}", "ac lin 1 1e6 1e6",
                  f"let cap = -imag(i(vsel)) / (2 * pi * 1e6)",
                  f"echo pin_c_{index} = $&cap"]
    lines += ["quit", ".endc", ".end"]
    wanted = [f"pin_c_{index}" for index in range(len(levels))]
    found = characterise.read_measures(
        characterise.run("\n".join(lines) + "\n", tmp_path / "sweep"), wanted, "sweep")
    values = [found[name] for name in wanted]
    mean = sum((a + b) / 2 for a, b in zip(values, values[1:])) / (len(values) - 1)
    assert capacitance == pytest.approx(mean, rel=0.10), (capacitance, mean)
