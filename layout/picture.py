"""Picture of the drawn squarer/divider core: writes doc/sqdiv_layout.png (make layout-png)."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 900, 350

# Activ, EmWind, Metal1 to Metal4, MIM and TopMetal1
SHOWN = {(1, 0), (33, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # show the drawing layers only
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png} from {gds}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
