import sys
from pathlib import Path

import numpy as np

from furtapstim.records import read_wrdata
from furtapstim.show import main as tone_plot, pyplot

CORNERS = ("tt", "slow", "fast")


def trim_plot(spec, picture, plot):
    figure, axis = plot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = spec / "fullscale" / corner / "codes.txt"
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run the fullscale bench at {corner} first")
        current = read_wrdata(path)["total"]
        middle = (current[31] + current[32]) / 2
        axis.plot(np.arange(64), 100 * (current / middle - 1), marker=".", ms=3, lw=0.8, label=corner)
    axis.axhline(-20, color="grey", lw=0.6, ls="--")
    axis.axhline(20, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale against mid code (%)")
    axis.set_title("Trim, schematic, array current into held summing nodes", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m furtapstim.plots SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(arguments[0]), Path(arguments[1])
    plot = pyplot()
    out.mkdir(parents=True, exist_ok=True)
    trim_plot(spec, out / "trim.png", plot)
    tone_plot([str(spec / "tone" / "tt"), str(out / "tone.png")])


if __name__ == "__main__":
    main(sys.argv[1:])
