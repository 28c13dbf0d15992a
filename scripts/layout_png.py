"""Draw a GDS layout to a PNG with the kit's layer colours ($PYTHON_EXE scripts/layout_png.py GDS PNG)."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.exists(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell, with a small margin
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)) + 40)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
