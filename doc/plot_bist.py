import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    "Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing",
    "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Via4.drawing",
    "Metal5.drawing", "TopMetal1.drawing",
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()

    # SHOWN LAYERS
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.name in SHOWN
        layers.next()

    view.zoom_fit()
    # The PNG in doc/ is generated here and never edited by hand.
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
