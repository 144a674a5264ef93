import sys

import klayout.lay as lay

# layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse), drawn in this order
STYLE = (
    ((64, 20), 0xc8c8f0, 1),  # nwell
    ((65, 20), 0x40b040, 0),  # diff
    ((65, 44), 0x208020, 0),  # tap
    ((66, 20), 0xd03030, 0),  # poly
    ((67, 20), 0xb080e0, 5),  # li1
    ((68, 20), 0x3060e0, 5),  # met1
    ((69, 20), 0xe070c0, 5),  # met2
    ((70, 20), 0x30b0b0, 5),  # met3
    ((89, 44), 0x808080, 5),  # capm
    ((71, 20), 0xe0a020, 5),  # met4
)


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    for (layer, datatype), colour, pattern in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    extent = view.cellview(index).cell.dbbox().enlarged(2, 2)
    height = round(width * extent.height() / extent.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)


if __name__ == "__main__":
    render(*sys.argv[1:3])
