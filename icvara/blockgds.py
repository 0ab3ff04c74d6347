# =============================================================================
#  blockgds.py : routed DEF and cell layouts into one block GDS
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell"
TECH = KIT / "libs.tech/klayout/tech"

# inner nets are labelled on this metal, on a wire of their own
LABEL_METAL = "Metal3"
NET_KEY     = "net"


class BlockGdsError(RuntimeError):
    pass


def read_routed(def_path, lef_paths):
    """The routed DEF as a layout, with abstracts for the cells."""
    tech = db.Technology()
    tech.load(str(TECH / "sg13g2.lyt"))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.map_file = str(TECH / "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_blockages = False
    config.produce_obstructions = False
    config.net_property_name = NET_KEY

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise BlockGdsError(f"{def_path}: not read ({error})") from None
    return layout


def map_layers(metal):
    """GDS layer and datatype of the metal's routing and of its labels."""
    path = TECH / "sg13g2.map"
    if not path.is_file():
        raise BlockGdsError(f"{path}: layer map not found")
    wiring = label = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, layer, datatype = fields
        if name == metal and "SPNET" in purposes.split(","):
            wiring = (int(layer), int(datatype))
        elif name == "NAME" and purposes == f"{metal}/PIN":
            label = (int(layer), int(datatype))
    if wiring is None or label is None:
        raise BlockGdsError(f"{path}: no special wiring or label layer for {metal}")
    return wiring, label


def net_labels(layout, top, def_path, nets):
    """A text for each net, at the centre of its lowest, then leftmost, wire
    on the label metal."""
    wiring, label = map_layers(LABEL_METAL)
    index = layout.find_layer(*wiring)
    texts = []
    for net in nets:
        boxes = []
        if index is not None:
            boxes = [shape.bbox() for shape in top.shapes(index).each()
                     if shape.property(NET_KEY) == net]
        if not boxes:
            raise BlockGdsError(f"{def_path}: net {net} has no {LABEL_METAL} wire to label")
        box = min(boxes, key=lambda box: (box.bottom, box.left))
        texts.append(db.Text(net, db.Trans(box.center().to_v())))
    return label, texts


def merge(def_path, top_name, lef_paths, gds_paths, labels=()):
    layout = read_routed(def_path, lef_paths)
    top = layout.cell(top_name)
    if top is None:
        raise BlockGdsError(f"{def_path}: no top cell {top_name}")
    label_layer, texts = net_labels(layout, top, def_path, labels)

    # abstracts out, drawn cells in (the vias stay as the DEF drew them)
    abstracts = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
            abstracts.add(cell.name)
    for path in gds_paths:
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise BlockGdsError(f"{path}: not read ({error})") from None

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top_name).copy_tree(top)
    empty = sorted(cell.name for cell in merged.each_cell()
                   if cell.name in abstracts and cell.is_empty())
    if empty:
        raise BlockGdsError("no layout for " + ", ".join(empty))
    texts_layer = merged.layer(*label_layer)
    for text in texts:
        merged.top_cell().shapes(texts_layer).insert(text)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", type=Path)
    parser.add_argument("gds_path", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", type=Path, action="append", default=[])
    parser.add_argument("--gds", type=Path, action="append", default=[])
    parser.add_argument("--label", action="append", default=[],
                        help=f"internal net to label on {LABEL_METAL} in the top cell")
    args = parser.parse_args(argv)

    lefs = [STDCELL / "lef/sg13g2_tech.lef", STDCELL / "lef/sg13g2_stdcell.lef"] + args.lef
    gds = [STDCELL / "gds/sg13g2_stdcell.gds"] + args.gds
    for path in [args.def_path] + lefs + gds:
        if not path.is_file():
            print(f"blockgds: missing {path}", file=sys.stderr)
            return 1
    try:
        layout = merge(args.def_path, args.top, lefs, gds, args.label)
    except BlockGdsError as error:
        print(f"blockgds: {error}", file=sys.stderr)
        return 1
    args.gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds_path))
    print(f"blockgds: wrote {args.gds_path}, {layout.cells()} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
