import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Routing and vias only, so that the picture shows the wiring over the rows
# and stays small as a PNG.
SHOWN_LAYERS = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
                (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)}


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
        visible = (node.source_layer, node.source_datatype) in SHOWN_LAYERS
        node.visible = visible
        shown += visible
        layers.next()
    if shown == 0:
        print("error: no routing layer found in the layer properties", file=sys.stderr)
        return 1

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 800, 800)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
