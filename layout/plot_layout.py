import argparse
import os

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    "NWell.drawing", "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
    "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing",
    "Metal3.drawing", "Via3.drawing", "Metal4.drawing",
    "Metal1.text", "Metal2.text", "Metal4.text",
}


def draw(gds, png, shown, width, height, labels=True, box=None):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if labels:
        view.set_config("text-color", "#000000")
        view.set_config("text-font", "0")
        view.set_config("default-text-size", "0.25")
        view.set_config("apply-text-trans", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()

    # SHOWN LAYERS
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.name in shown
        layers.next()

    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    # The PNGs in doc/ are generated here and never edited by hand.
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("width", type=int)
    parser.add_argument("height", type=int)
    parser.add_argument("--box", type=float, nargs=4, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"),
                        help="part of the layout to show, in um")
    args = parser.parse_args()
    draw(args.gds, args.png, SHOWN, args.width, args.height, box=args.box)


if __name__ == "__main__":
    main()
