import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# thick oxide and PCell markers, which only clutter the picture
HIDDEN = {(44, 0), (51, 0), (63, 0), (40, 0), (32, 0)}


def main(gds, png, width=720):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(1.5, 0.5)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
