"""Mean output of the model against the transistors over the same tap stream."""
import numpy as np

from furtapstim.fit import FULL_SCALE_VPP, RecordError

TAPS = 16
# The agree run starts from the reset state, as fullscale's do, and the mean is taken
# over 200 cycles once the step from mid-scale to the ramp has settled.
RESET_CYCLE, SKIP, MEASURED = 1, 60, 200


def tap_words(stream, taps=TAPS):
    """Tap register word of every cycle, tap[0] newest, from a tap[0] stream led by taps - 1 bits of history."""
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size < taps:
        raise RecordError(f"stream: expected at least {taps} bits")
    if not np.all((stream == 0) | (stream == 1)):
        raise RecordError("stream: bits must be 0 or 1")
    cycles = stream.size - taps + 1
    words = np.zeros(cycles, dtype=np.int64)
    for tap in range(taps):
        words |= stream[taps - 1 - tap: taps - 1 - tap + cycles].astype(np.int64) << tap
    return words


def mean_difference_pct(samples, model_output, skip, count, full_scale=FULL_SCALE_VPP):
    """Magnitude of the difference of the mean outputs over count cycles, in percent of full scale.

    samples[n] is the transistor output early in cycle n, which the words up to n - 1
    have set, and model_output[n] the model's output once word n has been held for a
    cycle. The model's record is therefore read one cycle earlier.
    """
    samples = np.asarray(samples, dtype=float)
    model_output = np.asarray(model_output, dtype=float)
    if skip < 1 or count < 1:
        raise RecordError("skip must be at least 1 cycle and count at least 1")
    if samples.size < skip + count or model_output.size < skip - 1 + count:
        raise RecordError(f"records of {samples.size} and {model_output.size} cycles are shorter than "
                          f"{skip} + {count}")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(model_output))):
        raise RecordError("a record holds NaN or infinity")
    transistor = samples[skip: skip + count].mean()
    modelled = model_output[skip - 1: skip - 1 + count].mean()
    return 100 * abs(transistor - modelled) / full_scale, float(transistor), float(modelled)
