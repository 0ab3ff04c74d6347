# =============================================================================
#  test_blockgds.py : routed DEF merged with the cell layouts
# =============================================================================

import os
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from icvara import blockgds

from conftest import CASES, ROOT

BLOCK   = "icvara_biasring"
DEF     = ROOT / "build" / "block" / f"{BLOCK}.def"
CELLS   = ["icvara_inv_1", "icvara_inv_2", "icvara_nand2_1", "icvara_tap_1",
           "icvara_endcap_1", "icvara_fill_1", "icvara_wellcap_1", "icvara_corner_1",
           "icvara_vbbhead_1", "icvara_vbbslice_1", "icvara_vbbspan_1"]
LABELS  = ["VBP", "VBN"]
KIT     = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
MAP     = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"

# DEF orientation as rotation (quarter turns) after a mirror in x
ORIENTS = {"N": (0, False), "W": (1, False), "S": (2, False), "E": (3, False),
           "FS": (0, True), "FW": (1, True), "FN": (2, True), "FE": (3, True)}

# DEF statements that draw nothing in the merged layout
PASSIVE = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "ROW", "TRACKS",
           "GCELLGRID"}
PASSIVE_SECTIONS = {"VIAS", "REGIONS", "GROUPS"}


# -----------------------------------------------------------------------------
#  Reference from the DEF, the LEF and the kit's layer map
# -----------------------------------------------------------------------------

class DefError(ValueError):
    pass


def layer_map():
    """GDS layers for each (LEF layer, purpose), labels under purpose LABEL."""
    layers = {}
    for line in MAP.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, number, datatype = fields
        if name == "NAME":
            name, purposes = purposes.split("/")[0], "LABEL"
        for purpose in purposes.split(","):
            layers.setdefault((name, purpose), set()).add((int(number), int(datatype)))
    return layers


def macro_boxes(paths):
    """Placement box of every LEF macro, in microns."""
    boxes = {}
    for path in paths:
        name, origin, size = None, (0.0, 0.0), None
        for line in Path(path).read_text().splitlines():
            fields = line.replace(";", " ").split()
            if fields[:1] == ["MACRO"]:
                name, origin, size = fields[1], (0.0, 0.0), None
            elif name and fields[:1] == ["ORIGIN"]:
                origin = (float(fields[1]), float(fields[2]))
            elif name and fields[:1] == ["SIZE"]:
                size = (float(fields[1]), float(fields[3]))
            elif name and fields == ["END", name]:
                if size is None:
                    raise DefError(f"{path}: macro {name} has no SIZE")
                boxes[name] = db.DBox(-origin[0], -origin[1], size[0] - origin[0],
                                      size[1] - origin[1])
                name = None
    return boxes


def statements(tokens, section):
    """Statements of a DEF section up to its END, each as a token list."""
    statement = []
    for token in tokens:
        if token == "END" and not statement:
            if next(tokens, None) != section:
                raise DefError(f"{section} ends in another section's END")
            return
        statement.append(token)
        if token == ";":
            yield statement
            statement = []
    raise DefError("section without END")


def point(tokens, index, last):
    """A point ( x y [extension] ) at index, with * for the last value."""
    close = tokens.index(")", index)
    values = tokens[index + 1:close]
    if len(values) not in (2, 3):
        raise DefError(f"point {' '.join(tokens[index:close + 1])}")
    x = last[0] if values[0] == "*" else int(values[0])
    y = last[1] if values[1] == "*" else int(values[1])
    return (x, y), close + 1


def read_wiring(tokens, index, special, reference):
    """Wires, rectangles and vias from ROUTED to the next net option."""
    while True:
        layer = tokens[index]
        index += 2 if special else 1
        while tokens[index] == "+" and tokens[index + 1] == "SHAPE":
            index += 3
        purpose = "SPNET" if special else "NET"

        points, last, via = [], None, False
        while tokens[index] not in ("NEW", "+", ";"):
            token = tokens[index]
            if token == "(" and not via:
                last, index = point(tokens, index, last)
                points.append(last)
            elif token == "RECT" and last and not via and tokens[index + 1] == "(" \
                    and tokens[index + 6] == ")":
                reference.shapes[(layer, purpose)] += 1
                index += 7
            elif last and not via and token[0].isalpha() and token not in ("MASK", "VIRTUAL", "DO"):
                reference.vias[(f"VIA_{token}", last)] += 1
                via = True
                index += 1
            else:
                before = " ".join(tokens[max(0, index - 6):index])
                raise DefError(f"wiring token {token} after {before}")

        # KLayout draws a longer run as one path or as several, so it is not read
        if len(points) > 2:
            raise DefError(f"wire of {len(points)} points on {layer}")
        if len(points) == 2:
            reference.shapes[(layer, purpose)] += 1

        if tokens[index] != "NEW":
            return index
        index += 1


class Reference:
    """What the merged top cell must hold, read from the routed DEF."""

    def __init__(self, def_path, lef_paths):
        self.boxes = macro_boxes(lef_paths)
        self.units = None
        self.shapes = Counter()
        self.instances = Counter()
        self.vias = Counter()

        tokens = iter(Path(def_path).read_text().split())
        for keyword in tokens:
            if keyword in PASSIVE:
                self.skip(tokens)
            elif keyword == "UNITS":
                fields = self.skip(tokens)
                self.units = int(fields[2])
            elif keyword == "DIEAREA":
                self.skip(tokens)
                self.shapes[("DIEAREA", "ALL")] += 1
            elif keyword in PASSIVE_SECTIONS:
                self.skip(tokens)
                for _ in statements(tokens, keyword):
                    pass
            elif keyword == "COMPONENTS":
                self.skip(tokens)
                for statement in statements(tokens, keyword):
                    self.component(statement)
            elif keyword == "PINS":
                self.skip(tokens)
                for statement in statements(tokens, keyword):
                    self.pin(statement)
            elif keyword in ("NETS", "SPECIALNETS"):
                self.skip(tokens)
                for statement in statements(tokens, keyword):
                    self.net(statement, keyword == "SPECIALNETS")
            elif keyword == "END":
                if next(tokens) != "DESIGN":
                    raise DefError("END without DESIGN")
                break
            else:
                raise DefError(f"DEF statement {keyword} not read by the test")
        if self.units is None:
            raise DefError("no UNITS")

    @staticmethod
    def skip(tokens):
        fields = []
        for token in tokens:
            if token == ";":
                return fields
            fields.append(token)
        raise DefError("statement without ;")

    def component(self, statement):
        name, cell = statement[1], statement[2]
        for status in ("PLACED", "FIXED", "COVER"):
            if status in statement:
                index = statement.index(status)
                break
        else:
            raise DefError(f"component {name} has no place")
        if cell not in self.boxes:
            raise DefError(f"component {name}: no LEF macro {cell}")
        (x, y), index = point(statement, index + 1, None)
        rotation, mirror = ORIENTS[statement[index]]
        box = db.Box(self.boxes[cell] * self.units)
        corner = box.transformed(db.Trans(rotation, mirror, 0, 0)).p1
        self.instances[(cell, db.Trans(rotation, mirror, x - corner.x, y - corner.y))] += 1

    def pin(self, statement):
        ports = [set()]
        index = 0
        while index < len(statement):
            token = statement[index]
            if token == "PORT":
                ports.append(set())
            elif token == "LAYER":
                layer = statement[index + 1]
                if statement[index + 2] != "(":
                    raise DefError(f"pin {statement[1]} layer option {statement[index + 2]}")
                ports[-1].add(layer)
                self.shapes[(layer, "PIN")] += 1
            elif token in ("POLYGON", "VIA"):
                raise DefError(f"pin {statement[1]} has a {token}")
            index += 1
        for port in ports:
            for layer in port:
                self.shapes[(layer, "LABEL")] += 1

    def net(self, statement, special):
        index = 2
        while statement[index] == "(":
            index = statement.index(")", index) + 1
        while statement[index] != ";":
            if statement[index] != "+":
                raise DefError(f"net {statement[1]}: {statement[index]}")
            option = statement[index + 1]
            if option in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                index = read_wiring(statement, index + 2, special, self)
            elif option in ("USE", "SOURCE", "WEIGHT"):
                index += 3
            else:
                raise DefError(f"net {statement[1]} option {option} not read by the test")

    def layer_counts(self, layers):
        counts = Counter()
        for key, count in self.shapes.items():
            if key not in layers:
                raise DefError(f"no GDS layer for {key[0]} {key[1]}")
            for gds_layer in layers[key]:
                counts[gds_layer] += count
        return counts


def arguments(def_path, gds_path, cells=CELLS, labels=LABELS):
    lefs = ["--lef", str(ROOT / "lef" / "icvara_site.lef")]
    for cell in CELLS:
        lefs += ["--lef", str(ROOT / "build" / "lef" / f"{cell}.lef")]
    for cell in cells:
        lefs += ["--gds", str(ROOT / "build" / "gds" / f"{cell}.gds")]
    for net in labels:
        lefs += ["--label", net]
    return [str(def_path), str(gds_path), "--top", BLOCK] + lefs


def lef_paths():
    return [KIT_LEF] + [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS]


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


def test_block_matches_def(routed, tmp_path):
    for path in lef_paths() + [MAP]:
        if not path.is_file():
            pytest.fail(f"missing {path}")
    reference = Reference(routed, lef_paths())
    gds = tmp_path / f"{BLOCK}.gds"
    assert blockgds.main(arguments(routed, gds)) == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # instance places, in DEF units
    assert layout.dbu * reference.units == pytest.approx(1.0)
    instances, vias = Counter(), Counter()
    for inst in top.each_inst():
        assert not inst.is_regular_array() and not inst.is_complex(), inst.cell.name
        if inst.cell.name.startswith("VIA_"):
            assert inst.trans.rot == 0 and not inst.trans.is_mirror(), inst.cell.name
            vias[(inst.cell.name, (inst.trans.disp.x, inst.trans.disp.y))] += 1
        else:
            instances[(inst.cell.name, inst.trans)] += 1
    assert instances == reference.instances
    assert vias == reference.vias

    # shapes per GDS layer
    shapes = Counter()
    for index in layout.layer_indexes():
        count = top.shapes(index).size()
        if count:
            info = layout.get_info(index)
            shapes[(info.layer, info.datatype)] = count
    expected = reference.layer_counts(layer_map())
    for label in layer_map()[("Metal3", "LABEL")]:
        expected[label] += len(LABELS)
    assert shapes == expected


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


# -----------------------------------------------------------------------------
#  Labels of the island's bias nets
# -----------------------------------------------------------------------------

def test_bias_nets_labelled_on_their_metal3(routed, tmp_path):
    gds = tmp_path / f"{BLOCK}.gds"
    assert blockgds.main(arguments(routed, gds)) == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    (label_layer,) = layer_map()[("Metal3", "LABEL")]
    texts = {shape.text.string: shape.text.trans.disp for shape in
             top.shapes(layout.layer(*label_layer)).each() if shape.is_text()}
    assert set(LABELS) <= set(texts)

    # each label stands on a Metal3 box of the block's wiring
    (metal3,) = layer_map()[("Metal3", "SPNET")]
    region = db.Region(top.begin_shapes_rec(layout.layer(*metal3)))
    for net in LABELS:
        point = texts[net]
        assert region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1


def test_label_of_a_missing_net_fails(routed, tmp_path, capsys):
    gds = tmp_path / "out.gds"
    assert blockgds.main(arguments(routed, gds, labels=["VBP", "VBQ"])) == 1
    assert "net VBQ has no Metal3 wire to label" in capsys.readouterr().err
    assert not gds.exists()
