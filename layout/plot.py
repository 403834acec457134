# lemcas_int1 layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())

    # Hide the markers and text layers, which only clutter a small picture
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 40) or layer.source_datatype in (2, 25):
            layer.visible = False
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"wrote {png}: {width} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
