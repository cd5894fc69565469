import os
import sys

import klayout.lay as lay

# layers drawn, bottom up: active, poly, metal1 to metal5, topmetal1, topmetal2
LAYERS = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "134/0"]


def main(gds, output, width=600):
    width = int(width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(colours)

    # keep only the listed layers, so that fill and marker layers do not hide the routing
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in LAYERS
        layers.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(output, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
