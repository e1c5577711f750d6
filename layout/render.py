# Layout picture
import argparse
import os
import pathlib

import klayout.lay as lay

# drawn layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 18), 0x8080ff, "dnwell"),
    ((64, 20), 0xc0c0ff, "nwell"),
    ((65, 20), 0x20b020, "diff"),
    ((65, 44), 0x80ff80, "tap"),
    ((66, 20), 0xd02020, "poly"),
    ((66, 13), 0xffa000, "poly resistor"),
    ((67, 20), 0xa040ff, "li"),
    ((68, 20), 0x4080ff, "met1"),
    ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x00c0c0, "met3"),
    ((89, 44), 0x806040, "capm"),
    ((71, 20), 0xc0c000, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG through KLayout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(os.fspath(arguments.gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = round(arguments.width * box.height() / box.width())
    pathlib.Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(os.fspath(arguments.png), arguments.width, height)
    print(f"wrote {arguments.png}: {arguments.width} by {height} pixels")


if __name__ == "__main__":
    main()
