# Draws doc/fts_array_layout.png from the built GDS: make layout-plot
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def open_view(argv, make_target):
    """A KLayout view of the GDS named in argv, with the kit's layer properties; None after an error message."""
    if len(argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        return None
    gds = Path(argv[1])
    if not gds.is_file():
        print(f"error: no {gds}; run make {make_target} first", file=sys.stderr)
        return None
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return None
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / PROPERTIES))
    view.max_hier()
    return view


def save(view, png, width, height):
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"wrote {png}")
    return 0


def main(argv):
    view = open_view(argv, "layout")
    if view is None:
        return 1
    return save(view, Path(argv[2]), 960, 420)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
