import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Metal only, each in one solid colour, so that the wiring over the rows reads
# at a small size and the PNG stays small.
METALS = {
    (68, 20): 0x3050e0,  # met1
    (69, 20): 0xd040c0,  # met2
    (70, 20): 0x20a050,  # met3
    (71, 20): 0xe08020,  # met4
    (72, 20): 0xc03030,  # met5
}


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"error: no {gds}; run make flow first", file=sys.stderr)
        return 1
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / PROPERTIES))
    view.max_hier()

    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        colour = METALS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
            shown += 1
        layers.next()
    if shown != len(METALS):
        print("error: the layer properties lack a metal layer", file=sys.stderr)
        return 1

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 640, 640)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
