"""Draws the routed kaoda_digital to a PNG for the notes: $PYTHON_EXE flow/layout_png.py GDS LYP PNG."""

import sys

import klayout.lay as lay

SIZE = 640

# routing layers as (layer, datatype): Metal1 to Metal5 and TopMetal1
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}


def main(gds, layer_properties, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # Only the routing is drawn, and without fill patterns, which alias at this size.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
        layers.next()

    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
