import argparse
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# Layers shown, bottom up, with their colours
SHOWN = [
    ((31, 0), "NWell", 0xd0e8d0),
    ((1, 0), "Activ", 0x30b030),
    ((5, 0), "GatPoly", 0xd03030),
    ((8, 0), "Metal1", 0x3060e0),
    ((10, 0), "Metal2", 0xe0a020),
    ((30, 0), "Metal3", 0x9040c0),
    ((67, 0), "Metal5", 0x40a0a0),
    ((36, 0), "MIM", 0x806040),
    ((126, 0), "TopMetal1", 0xa0a0a0),
]


def main():
    parser = argparse.ArgumentParser(description="Renders a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/ringamp.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/ringamp_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    for (layer, datatype), name, colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 5 if layer in (31, 67, 126) else 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.out, args.width, height, 1, 1, 0, kdb.DBox(), False)


if __name__ == "__main__":
    main()
