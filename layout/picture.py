"""Generates doc/kembias_core_layout.png from the GDS that make layout writes.

Run by make picture with the Python that carries KLayout's module ($PYTHON_EXE).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/kembias_core.gds"
PNG = "doc/kembias_core_layout.png"
WIDTH = 900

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


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.exists(GDS):
        sys.exit(f"missing {GDS}: run make layout first")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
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
