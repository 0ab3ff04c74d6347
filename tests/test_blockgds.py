# =============================================================================
#  test_blockgds.py : routed DEF merged with the cell layouts
# =============================================================================

import shutil

import klayout.db as db
import pytest

from icvara import blockgds

from conftest import CASES, ROOT

BLOCK = "icvara_biasring"
DEF   = ROOT / "build" / "block" / f"{BLOCK}.def"
CELLS = ["icvara_inv_1", "icvara_tap_1", "icvara_endcap_1", "icvara_fill_1",
         "icvara_wellcap_1", "icvara_corner_1"]


def arguments(def_path, gds_path, cells=CELLS):
    lefs = ["--lef", str(ROOT / "lef" / "icvara_site.lef")]
    for cell in CELLS:
        lefs += ["--lef", str(ROOT / "build" / "lef" / f"{cell}.lef")]
    for cell in cells:
        lefs += ["--gds", str(ROOT / "build" / "gds" / f"{cell}.gds")]
    return [str(def_path), str(gds_path), "--top", BLOCK] + lefs


@pytest.fixture
def routed():
    if not DEF.is_file():
        pytest.fail(f"{DEF} not built; run make block first")
    return DEF


def test_block_holds_every_cell(routed, tmp_path):
    gds = tmp_path / f"{BLOCK}.gds"
    assert blockgds.main(arguments(routed, gds)) == 0
    layout = db.Layout()
    layout.read(str(gds))
    names = {cell.name for cell in layout.each_cell()}
    assert layout.top_cell().name == BLOCK
    assert set(CELLS) | {"sg13g2_buf_1"} <= names
    assert not [cell.name for cell in layout.each_cell() if cell.is_empty()]


def test_cell_without_layout_fails(routed, tmp_path, capsys):
    gds = tmp_path / f"{BLOCK}.gds"
    without_fill = [cell for cell in CELLS if cell != "icvara_fill_1"]
    assert blockgds.main(arguments(routed, gds, without_fill)) == 1
    assert "no layout for icvara_fill_1" in capsys.readouterr().err
    assert not gds.exists()


def test_missing_def_fails(tmp_path, capsys):
    assert blockgds.main(arguments(tmp_path / "none.def", tmp_path / "out.gds")) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_def_fails(tmp_path, capsys):
    garbled = tmp_path / f"{BLOCK}.def"
    shutil.copy(CASES / "blockgds_garbled.def", garbled)
    assert blockgds.main(arguments(garbled, tmp_path / "out.gds")) == 1
    assert "not read" in capsys.readouterr().err


def test_wrong_top_cell_fails(routed, tmp_path, capsys):
    args = arguments(routed, tmp_path / "out.gds")
    args[args.index("--top") + 1] = "icvara_missing"
    assert blockgds.main(args) == 1
    assert "no top cell icvara_missing" in capsys.readouterr().err
