"""Generates doc/kembias_layout.png from the GDS files that make layout writes.

Run by make picture with the Python that carries KLayout's module ($PYTHON_EXE).
The three drawn blocks are placed side by side at their own scale, bottoms aligned.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["kembias_core", "kembias_mirror", "kembias_pd"]
GDS = "build/layout/{0}/{0}.gds"
MERGED = "build/layout/kembias_blocks.gds"
PNG = "doc/kembias_layout.png"
WIDTH = 1100
GAP_UM = 25

# drawing layers shown, by GDS layer and datatype; implants and markers are left out
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}


def merge(paths, target):
    """One layout with each block's top cell placed left to right."""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("kembias_blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = merged.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    merged.write(target)
    return merged


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    paths = [GDS.format(block) for block in BLOCKS]
    for path in paths:
        if not os.path.exists(path):
            sys.exit(f"missing {path}: run make layout first")
    merge(paths, MERGED)

    view = lay.LayoutView()
    view.load_layout(MERGED, True)
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # hide what is not listed, so the picture stays small and readable
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(iterator, props)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG} ({WIDTH} x {height} px, {box.width():.0f} x {box.height():.0f} um)")


if __name__ == "__main__":
    main()
