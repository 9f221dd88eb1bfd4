"""Picture of a GDS cell: python3 scripts/layout_png.py GDS PNG [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour; later ones are drawn over earlier ones
LAYERS = [
    (31, 0, 0x9fb8d8, "NWell"),
    (1, 0, 0x40a040, "Activ"),
    (5, 0, 0xd04040, "GatPoly"),
    (8, 0, 0x4060e0, "Metal1"),
    (10, 0, 0xc0a020, "Metal2"),
    (30, 0, 0xb040c0, "Metal3"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
