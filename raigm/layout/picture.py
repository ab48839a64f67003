import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_FILE = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawing layers shown; text, pin, boundary and marker layers are left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (93, 44), (94, 20)}


def draw(gds, png, width=600):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LAYER_FILE).is_file():
        raise SystemExit(f"picture: no {LAYER_FILE} under PDK_ROOT")
    if not Path(gds).is_file():
        raise SystemExit(f"picture: {gds} does not exist")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(root) / LAYER_FILE))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a layout with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600, help="pixels")
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
