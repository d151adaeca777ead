"""Draw a small PNG of a GDS layout with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

# drawing layers shown (layer, datatype), lowest first
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)]


def main(gds, png, height=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    width = int(height * box.width() / box.height())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
