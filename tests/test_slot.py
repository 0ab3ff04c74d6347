# =============================================================================
#  test_slot.py : nBuLay slots under the rppd bodies
# =============================================================================

import klayout.db as db
import pytest

from icvara import slot
from icvara.slot import SlotError

from conftest import ROOT

CELL = "cell"


def layout(path, bodies, nbulay=((-1.0, -1.0, 20.0, 9.0),), subcell_nbulay=None):
    """A GDS of one cell with nBuLay boxes and PolyRes bodies, in um."""
    gds = db.Layout()
    gds.dbu = 0.001
    top = gds.create_cell(CELL)
    for layer, boxes in ((slot.NBULAY, nbulay), (slot.POLYRES, bodies)):
        index = gds.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if subcell_nbulay:
        child = gds.create_cell("child")
        child.shapes(gds.layer(*slot.NBULAY)).insert(db.DBox(*subcell_nbulay))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    gds.write(str(path))
    return path


def nbulay(path):
    """The cell's nBuLay as polygons in um, read out before the layout goes."""
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell(CELL)
    region = db.Region(top.begin_shapes_rec(gds.layer(*slot.NBULAY)))
    return [polygon.to_dtype(gds.dbu) for polygon in region.each_merged()]


def body(x):
    return (x, 3.49, x + 0.63, 4.075)


def test_bodies_leave_the_nbulay(tmp_path):
    path = layout(tmp_path / "a.gds", [body(1.0), body(2.11)])
    area = slot.cut(path, CELL)
    polygons = nbulay(path)
    assert sum(polygon.area() for polygon in polygons) == pytest.approx(21 * 10 - area)
    assert area == pytest.approx(1.74 * 0.585, rel=1e-6)
    assert all(not polygon.inside(db.DPoint(1.9, 3.8)) for polygon in polygons)


# bodies 0.99 um apart share one slot, 1.01 um apart each have their own
@pytest.mark.parametrize("gap, slots", [(0.99, 1), (1.01, 2)])
def test_bodies_side_by_side_share_a_slot(tmp_path, gap, slots):
    path = layout(tmp_path / "a.gds", [body(1.0), body(1.63 + gap)])
    slot.cut(path, CELL)
    polygons = nbulay(path)
    assert len(polygons) == 1
    assert polygons[0].holes() == slots


def test_cell_without_bodies_is_left_alone(tmp_path):
    path = layout(tmp_path / "a.gds", [])
    before = path.read_bytes()
    assert slot.cut(path, CELL) == 0.0
    assert path.read_bytes() == before


def test_subcell_nbulay_over_a_body_fails(tmp_path):
    path = layout(tmp_path / "a.gds", [body(1.0)], subcell_nbulay=(0.5, 3.0, 1.2, 4.5))
    with pytest.raises(SlotError, match=r"a subcell's nBuLay covers an rppd body at \(1.000"):
        slot.cut(path, CELL)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SlotError, match="no GDS"):
        slot.cut(tmp_path / "none.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(SlotError, match="unreadable GDS"):
        slot.cut(path, CELL)


def test_other_cell_fails(tmp_path):
    path = layout(tmp_path / "a.gds", [body(1.0)])
    with pytest.raises(SlotError, match="no cell other"):
        slot.cut(path, "other")


def test_command_line_fails_on_a_covered_body(tmp_path, capsys):
    path = layout(tmp_path / "a.gds", [body(1.0)], subcell_nbulay=(0.5, 3.0, 1.2, 4.5))
    assert slot.main([str(path), "--cell", CELL]) == 1
    assert "covers an rppd body" in capsys.readouterr().err


# every Vbb cell's built GDS keeps its bodies clear of nBuLay
@pytest.mark.parametrize("cell", ["icvara_vbbspan_1", "icvara_vbbslice_1", "icvara_vbbhead_1"])
def test_built_cells_have_no_body_over_nbulay(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"no {path}; run make cells first")
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell(cell)
    bodies = db.Region(top.begin_shapes_rec(gds.layer(*slot.POLYRES)))
    assert bodies.count() in (2, 17)
    assert (db.Region(top.begin_shapes_rec(gds.layer(*slot.NBULAY))) & bodies).is_empty()
