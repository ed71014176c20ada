import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim import blocks, model  # noqa: E402
from furtapstim.agreement import MEASURED, RESET_CYCLE, SKIP, mean_difference_pct, tap_words  # noqa: E402
from furtapstim.bench import Corner, stream_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLAY = ROOT / "build" / "model" / "play.vvp"


def main():
    corner = Corner()
    parameters, _, _ = blocks.simulate(corner)
    model.write_parameters(parameters, corner.folder / "model.params")

    samples, stream = stream_record(corner, "agree: ramp from the stimulus logic", "ramp", blocks.TRIM_CODE,
                                    RESET_CYCLE + SKIP + MEASURED)
    words = tap_words(stream)
    vout, _ = model.play(PLAY, parameters, words, corner.folder / "model")

    difference, transistor_mean, model_mean = mean_difference_pct(samples, vout, SKIP, MEASURED)
    print(f"mean_diff_pct = {difference:.4f}")
    print(f"transistor_mean_mv = {transistor_mean * 1e3:.3f}")
    print(f"model_mean_mv = {model_mean * 1e3:.3f}")


if __name__ == "__main__":
    main()
