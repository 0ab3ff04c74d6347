# =============================================================================
#  test_columns.py : column layer, its row checks and its net checks
# =============================================================================

import pytest

from icvara import cdl
from icvara.magic import LayoutError
from icvara.recipes import columns
from icvara.recipes.columns import Break, Contact, Diffusion, Gate, Layout, n_row, p_row
from icvara.template import TEMPLATE

SCHEMATIC = """\
.SUBCKT cols A B Y VDD VSS VBP VBN
*.PININFO A:I B:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A n1 VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 B VSS VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y A VSS VBN sg13_lv_nmos m=1 w=0.745u l=0.13u ng=1
MP0 Y A VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VBP sg13_lv_pmos m=1 w=1.125u l=0.13u ng=1
.ENDS
"""


@pytest.fixture
def schematic():
    return cdl.parse(SCHEMATIC)["cols"]


def placed(row, schematic):
    row.place(schematic)
    return columns.check_row("cols", row, schematic)


# -----------------------------------------------------------------------------
#  Rows
# -----------------------------------------------------------------------------

def test_contact_gate_contact_widths_are_the_hand_sum(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "A"), Contact("n1")])
    places = row.place(schematic)
    # Cnt.a + Cnt.f + l + Cnt.f + Cnt.a
    assert places[-1][1] - places[0][0] == pytest.approx(0.16 + 0.11 + 0.13 + 0.11 + 0.16)
    assert places[1] == pytest.approx((1.27, 1.40))


def test_stack_through_shared_diffusion_checks(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "A"), Diffusion("n1"),
                                         Gate("MN1", "B"), Contact("VSS")])
    assert placed(row, schematic) == {"MN0", "MN1"}
    assert row.places[2][1] - row.places[2][0] == pytest.approx(0.18)    # Gat.b


def test_break_leaves_activ_space_between_two_runs(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "A"), Contact("n1"),
                                         Break(), Contact("n1"), Gate("MN1", "B"),
                                         Contact("VSS")])
    placed(row, schematic)
    layout = Layout("cols")
    columns.draw_row(layout, row, schematic)
    runs = {}
    for shape in layout.shapes:
        if shape.layer == "ndiff":
            low, high = runs.get(shape.net, (99, -99))
            runs[shape.net] = (min(low, shape.box[0]), max(high, shape.box[2]))
    (_, first), (second, _) = sorted(runs.values())
    assert second - first == pytest.approx(0.21)     # Act.b


def test_device_as_wide_as_its_row_passes(schematic):
    placed(p_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MP0", "A"), Contact("VDD")]),
           schematic)


@pytest.mark.parametrize("device, kind", [("MN2", "n"), ("MP1", "p")])
def test_device_wider_than_its_row_fails(schematic, device, kind):
    net = schematic.devices[[d.name for d in schematic.devices].index(device)].nets[1]
    far = "VSS" if kind == "n" else "VDD"
    make = n_row if kind == "n" else p_row
    row = make(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate(device, net), Contact(far)])
    with pytest.raises(LayoutError, match=f"{device} w = .* exceeds the template row"):
        placed(row, schematic)


def test_device_missing_from_the_schematic_fails(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN9", "A"), Contact("VSS")])
    with pytest.raises(LayoutError, match="MN9 is not in the schematic"):
        placed(row, schematic)


def test_gate_net_other_than_the_schematic_fails(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "B"), Contact("n1")])
    with pytest.raises(LayoutError, match="MN0 gate drawn on B, the schematic has A"):
        placed(row, schematic)


def test_diffusion_net_other_than_the_schematic_fails(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "A"), Contact("VSS")])
    with pytest.raises(LayoutError, match="MN0 drawn between Y and VSS"):
        placed(row, schematic)


def test_pmos_in_an_nmos_row_fails(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MP0", "A"), Contact("VDD")])
    with pytest.raises(LayoutError, match="MP0 is sg13_lv_pmos, drawn in an n row"):
        placed(row, schematic)


def test_row_ending_on_a_gate_fails(schematic):
    row = n_row(TEMPLATE, "lower", 1.0, [Contact("Y"), Gate("MN0", "A")])
    with pytest.raises(LayoutError, match="MN0 drawn between Y and None"):
        placed(row, schematic)


@pytest.mark.parametrize("order", [("MN0", "MN1"), ("MN1", "MN0")])
def test_shared_contact_takes_the_wider_device(schematic, order):
    gates = {"MN0": Gate("MN0", "A"), "MN1": Gate("MN1", "B")}
    nets = {"MN0": "Y", "MN1": "VSS"}
    row = n_row(TEMPLATE, "lower", 1.0, [Contact(nets[order[0]]), gates[order[0]],
                                         Contact("n1"), gates[order[1]],
                                         Contact(nets[order[1]])])
    placed(row, schematic)
    layout = Layout("cols")
    columns.draw_row(layout, row, schematic)
    shared = [s for s in layout.shapes if s.layer == "ndc" and s.net == "n1"]
    # two cuts fit on the 0.74 um device, one on the 0.42 um device
    assert shared[0].box[3] - shared[0].box[1] == pytest.approx(0.60)


# -----------------------------------------------------------------------------
#  Net checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, space", [("m1", 0.18), ("m2", 0.21), ("poly", 0.18)])
def test_different_nets_at_their_space_pass(layer, space):
    layout = Layout("cols")
    layout.add(layer, (0, 0, 1, 0.2), "A")
    layout.add(layer, (0, 0.2 + space, 1, 0.4 + space), "B")
    assert layout.check() == []


@pytest.mark.parametrize("layer, space, rule", [("m1", 0.18, "M1.b"), ("m2", 0.21, "M2.b"),
                                                ("poly", 0.18, "Gat.b")])
def test_different_nets_closer_than_their_rule_fail(layer, space, rule):
    layout = Layout("cols")
    layout.add(layer, (0, 0, 1, 0.2), "A")
    layout.add(layer, (0, 0.2 + space - 0.005, 1, 0.4 + space), "B")
    problems = layout.check()
    assert len(problems) == 1 and problems[0].startswith(rule)


def test_corner_to_corner_space_is_euclidean():
    layout = Layout("cols")
    layout.add("poly", (0, 0, 0.13, 1), "A")
    # 0.125 um across and 0.16 um up: 0.203 um apart
    layout.add("poly", (0.255, 1.16, 0.385, 2), "B")
    assert layout.check() == []


def test_touching_nets_are_a_short():
    layout = Layout("cols")
    layout.add("m1", (0, 0, 1, 0.2), "A")
    layout.add("m1", (0.5, 0.1, 1.5, 0.3), "B")
    assert any("touch" in p for p in layout.check())


def test_net_in_two_pieces_is_open():
    layout = Layout("cols")
    layout.add("m1", (0, 0, 1, 0.2), "A")
    layout.add("m1", (2, 0, 3, 0.2), "A")
    assert any(p.startswith("open: A is in 2 pieces") for p in layout.check())


def test_via_joins_the_two_metals():
    layout = Layout("cols")
    layout.add("m1", (0, 0, 1, 0.21), "A")
    layout.add("m2", (0.9, 0, 2, 0.21), "A")
    assert any(p.startswith("open: A") for p in layout.check())
    layout.via1("A", 0.95, 0.105, vertical=False)
    assert layout.check() == []


def test_aliased_nets_join():
    layout = Layout("cols")
    layout.add("m1", (0, 0, 1, 0.2), "sbx")
    layout.add("m1", (0.5, 0, 1.5, 0.2), "sb")
    assert layout.check(aliases={"sbx": "sb"}) == []
    assert layout.check() != []
