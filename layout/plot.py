# Draws doc/fts_array_layout.png from the built GDS: make layout-plot
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"error: no {gds}; run make layout first", file=sys.stderr)
        return 1
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk = Path(os.environ["PDK_ROOT"])

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(pdk / PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 960, 420)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
