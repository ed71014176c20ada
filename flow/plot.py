import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from plot import open_view, save  # noqa: E402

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
    view = open_view(argv, "flow")
    if view is None:
        return 1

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

    return save(view, Path(argv[2]), 640, 640)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
