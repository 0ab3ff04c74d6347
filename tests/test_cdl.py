# =============================================================================
#  test_cdl.py : schematic reader and the port lists of the recipes
# =============================================================================

import pytest

from icvara import cdl
from icvara.recipes import RECIPES

from conftest import CASES, ROOT


@pytest.mark.parametrize("cell", sorted(RECIPES))
def test_schematic_ports_match_recipe(cell):
    schematic = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
    assert schematic.ports == RECIPES[cell].PORTS


def test_inverter_devices():
    schematic = cdl.read(ROOT / "cells" / "icvara_inv_1.cdl", "icvara_inv_1")
    sizes = {d.model: (d.um("w"), d.um("l"), d.nets[3]) for d in schematic.devices}
    assert sizes == {"sg13_lv_nmos": (0.74, 0.13, "VBN"), "sg13_lv_pmos": (1.12, 0.13, "VBP")}


def test_continuation_lines_and_units():
    schematic = cdl.read(CASES / "continued_lines.cdl", "icvara_inv_1")
    assert schematic.pininfo["VBN"] == "B"
    assert [d.um("w") for d in schematic.devices] == [0.74, 1.12]


@pytest.mark.parametrize("case, cell, message", [
    ("garbled_three_nets.cdl", "icvara_inv_1", "MOSFET needs four nets"),
    ("garbled_width.cdl",      "icvara_inv_1", "'0.7x4u' is not a number"),
    ("garbled_no_ends.cdl",    "icvara_inv_1", "has no .ENDS"),
    ("garbled_pininfo.cdl",    "icvara_tap_1", "PININFO of icvara_tap_1 lacks VBP VBN"),
    ("garbled_line.cdl",       "icvara_tap_1", "cannot read 'this line is not SPICE'"),
    ("garbled_line.cdl",       "icvara_tap_1", "garbled_line.cdl:4"),
])
def test_garbled_schematic_fails(case, cell, message):
    with pytest.raises(cdl.CdlError) as error:
        cdl.read(CASES / case, cell)
    assert message in str(error.value)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="schematic of icvara_inv_1 not found"):
        cdl.read(tmp_path / "icvara_inv_1.cdl", "icvara_inv_1")


def test_missing_subcircuit_fails():
    with pytest.raises(cdl.CdlError, match="no subcircuit icvara_inv_2"):
        cdl.read(ROOT / "cells" / "icvara_inv_1.cdl", "icvara_inv_2")
