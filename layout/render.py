"""Render a drawn block's GDS to a small PNG for the datasheet."""

import sys

import klayout.lay as lay

# sky130 layers worth seeing: diffusion, poly, li, met1 to met5, MIM
LAYERS = {
    (65, 20): "#7fbf7f", (66, 20): "#ff6060", (67, 20): "#c080ff", (68, 20): "#6080ff",
    (69, 20): "#ff60ff", (70, 20): "#40c0c0", (71, 20): "#c0c040", (72, 20): "#ffa040",
    (89, 44): "#a0a0a0",
}


def render(gds, png, width=900, height=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), color in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 9
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
