import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (28, 0), (7, 0), (14, 0)}   # text, markers, implants


def main():
    parser = argparse.ArgumentParser(description="picture of a GDS in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    args = parser.parse_args()
    gds, png, width = args.gds, args.png, args.width
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    outline = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(100, round(width * outline.height() / outline.width()))
    view.zoom_box(outline)
    view.save_image_with_options(png, width, height, 0, 0, 0, outline, False)


if __name__ == "__main__":
    main()
