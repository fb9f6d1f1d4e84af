"""Picture of a drawn cell: wells, diffusion, poly, met1, met2 and MIM plates only, solid fills.

    $PYTHON_EXE layout/png.py build/gds/trim_mirror.gds doc/trim_mirror_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [((64, 18), 0x8fa98f, "dnwell"), ((64, 20), 0x3a5f3a, "nwell"), ((65, 20), 0x4caf50, "diff"), ((65, 44), 0xd4b106, "tap"),
         ((66, 20), 0xd32f2f, "poly"), ((86, 20), 0x8d6e63, "rpm"), ((68, 20), 0x3f6fd8, "met1"),
         ((69, 20), 0xe040fb, "met2"), ((89, 44), 0xb0b0b0, "capm")]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.clear_layers()
    for (layer, datatype), color, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = color
        props.dither_pattern = 0
        props.name = name
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    main(*sys.argv[1:3])
