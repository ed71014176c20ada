import math

import numpy as np

FULL_SCALE_U = 0.75          # modulator input at a full-scale code
FULL_SCALE_VPP = 1.0         # differential output swing at that code
BAND_BINS = 4                # 390.6 kHz in a 1024-cycle record at 100 MHz


class RecordError(ValueError):
    pass


def _array(values, name, minimum):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{name}: not numbers ({error})") from None
    if data.ndim != 1:
        raise RecordError(f"{name}: expected one dimension, got {data.ndim}")
    if len(data) < minimum:
        raise RecordError(f"{name}: {len(data)} samples, at least {minimum} needed")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{name}: holds NaN or infinity")
    return data


def fir_levels(bits, weights):
    """Normalised FIR output per cycle, from the tap[0] stream; the first len(weights)-1 cycles fill the register."""
    taps = _array(weights, "weights", 1)
    if np.any(taps < 0) or taps.sum() <= 0:
        raise RecordError("weights: must be non-negative with a positive sum")
    stream = _array(bits, "bits", len(taps))
    if not np.all((stream == 0) | (stream == 1)):
        raise RecordError("bits: every value must be 0 or 1")
    signed = 2.0 * stream - 1.0
    return np.convolve(signed, taps / taps.sum(), mode="valid")


def single_pole(levels, tau, delay):
    """Output sampled once a cycle after a staircase that steps at `delay` into each cycle, through exp(-t/tau).

    Times are in clock periods. The record starts settled at its first level.
    """
    if not (tau > 0 and 0 <= delay < 1):
        raise RecordError(f"pole fit out of range: tau={tau}, delay={delay}")
    before = math.exp(-delay / tau)
    after = math.exp(-(1.0 - delay) / tau)
    out = np.empty(len(levels))
    state, previous = levels[0], levels[0]
    for index, level in enumerate(levels):
        out[index] = state
        state = level * (1 - after) + after * (previous * (1 - before) + before * state)
        previous = level
    return out


class Fit:
    def __init__(self, gain, offset, tau, delay, shift, model, record):
        self.gain, self.offset, self.tau, self.delay, self.shift = gain, offset, tau, delay, shift
        self.model, self.record = model, record

    @property
    def residual(self):
        return self.record - self.model

    def gain_error_pct(self):
        """Fitted full scale against the specified 1.0 Vpp; signed."""
        return 100.0 * (self.gain * 2 * FULL_SCALE_U / FULL_SCALE_VPP - 1.0)


def fit_records(records, weights, skip=0, shifts=(0, 1, 2, 3), least=200):
    """Fit one gain, offset, pole and delay to sampled outputs against the ideal response of their own tap streams.

    records holds (samples, bits) pairs. samples[n] is the output one cycle after tap[0] held
    bits[n + len(weights) - 1]. skip drops that many leading cycles of each record from the
    comparison, once the pole has run over them. Each record must keep at least
    least cycles after the skip.
    """
    if not records:
        raise RecordError("no record to fit")
    pairs = []
    for number, (samples, bits) in enumerate(records):
        levels = fir_levels(bits, weights)
        record = _array(samples, f"samples of record {number}", 1)
        if len(record) != len(levels):
            raise RecordError(f"record {number}: {len(record)} samples for {len(levels)} FIR outputs")
        if len(record) - skip < least:
            raise RecordError(f"record {number}: {len(record) - skip} cycles after the skip, at least {least} needed")
        pairs.append((record, levels))
    target = np.concatenate([record[skip:] for record, _ in pairs])

    def solve(tau, delay, shift):
        shaped = []
        for _, levels in pairs:
            one = single_pole(levels, tau, delay)
            if shift:
                one = np.concatenate([np.full(shift, one[0]), one[:-shift]])
            shaped.append(one[skip:])
        shaped = np.concatenate(shaped)
        basis = np.column_stack([shaped, np.ones(len(shaped))])
        (gain, offset), *_ = np.linalg.lstsq(basis, target, rcond=None)
        model = gain * shaped + offset
        return float(np.sum((target - model) ** 2)), gain, offset, model

    best = None
    for shift in shifts:
        for tau in np.geomspace(0.3, 60, 24):
            for delay in np.linspace(0.0, 0.95, 12):
                total = solve(tau, delay, shift)[0]
                if best is None or total < best[0]:
                    best = (total, tau, delay, shift)
    _, tau, delay, shift = best

    # PATTERN SEARCH
    step_tau, step_delay = 0.25, 0.05
    while step_delay > 1e-5:
        moved = False
        for new_tau, new_delay in ((tau * math.exp(step_tau), delay), (tau * math.exp(-step_tau), delay),
                                   (tau, delay + step_delay), (tau, delay - step_delay)):
            if 0 <= new_delay < 1:
                total = solve(new_tau, new_delay, shift)[0]
                if total < best[0]:
                    best, tau, delay, moved = (total, new_tau, new_delay, shift), new_tau, new_delay, True
        if not moved:
            step_tau, step_delay = step_tau / 2, step_delay / 2

    _, gain, offset, model = solve(tau, delay, shift)
    return Fit(float(gain), float(offset), float(tau), float(delay), shift, model, target)


def fit_record(samples, bits, weights, skip=0):
    return fit_records([(samples, bits)], weights, skip)


def tone_error(fit, tone_bin=1):
    """Spectrum of the record and its error against the fit, once gain and delay are taken again at the tone.

    The least-squares fit weighs every frequency alike, so the out-of-band quantization noise sets
    its pole and delay. A gain and a delay taken again at the tone, where a linear error is no
    distortion, leave in the band only what the circuit adds.
    """
    record = fit.record
    size = len(record)
    spectrum = np.fft.rfft(record)
    model = np.fft.rfft(fit.model - fit.offset)
    if abs(model[tone_bin]) == 0:
        raise RecordError("no tone in the fitted model")
    ratio = spectrum[tone_bin] / model[tone_bin]
    delay = -np.angle(ratio) / (2 * math.pi * tone_bin / size)           # in samples
    bins = np.arange(len(model))
    refined = np.abs(ratio) * model * np.exp(-2j * math.pi * bins * delay / size)
    refined[0] = spectrum[0]
    return spectrum, spectrum - refined


def inband_sndr_db(fit, tone_bin=1, band_bins=BAND_BINS):
    """In-band SNDR of a coherent record against the fit (see tone_error)."""
    if len(fit.record) < 4 * band_bins or not 0 < tone_bin <= band_bins:
        raise RecordError("record too short for its band, or the tone lies outside it")
    spectrum, error = tone_error(fit, tone_bin)
    signal = 2 * abs(spectrum[tone_bin]) ** 2
    noise = 2 * np.sum(np.abs(error[1: band_bins + 1]) ** 2)
    return 10 * math.log10(signal / max(noise, 1e-300 * signal))


def periodic_mean(times, values, period, start, periods):
    """Time average over exactly `periods` whole periods from `start`, trapezoidal on a non-uniform grid."""
    t = _array(times, "times", 2)
    v = _array(values, "values", 2)
    if len(t) != len(v):
        raise RecordError("times and values differ in length")
    if np.any(np.diff(t) < 0):
        raise RecordError("times must not decrease")
    stop = start + periods * period
    if periods < 1 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    level = np.interp(grid, t, v)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def isi_diff_pct(mean_first, mean_second, full_scale=FULL_SCALE_VPP):
    """Magnitude of the difference of two pattern means, in percent of full scale."""
    return 100.0 * abs(mean_first - mean_second) / full_scale


def mean_difference_uv(mean_first, mean_second):
    """Magnitude of the difference of two means in volts, in uV."""
    for name, value in (("first", mean_first), ("second", mean_second)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{name} mean is not a number: {value!r}")
    return 1e6 * abs(mean_first - mean_second)


def half_scale_error_pct(three_quarters, alternate, full_scale):
    """Step from the 0101 mean to the 0111 mean against half of the full scale I_tot * R_f, in percent.

    Pattern 0111 has a signed mean of one half, 0101 of zero, so the step must be exactly
    half the full scale. A swapped output reads near 200%, a step twice too large 100%.
    """
    if not full_scale > 0:
        raise RecordError(f"full scale must be positive, got {full_scale!r}")
    return 100.0 * abs((three_quarters - alternate) / (0.5 * full_scale) - 1.0)


def common_mode_error_mv(positive, negative, reference):
    """Magnitude of the output common mode's distance from its reference, in mV."""
    for name, value in (("positive", positive), ("negative", negative), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{name} output level is not a number: {value!r}")
    return 1e3 * abs((positive + negative) / 2 - reference)
