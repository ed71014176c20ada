import sys
from pathlib import Path

import numpy as np

from furtapstim import model
from furtapstim.agreement import MEASURED, RESET_CYCLE, SKIP, mean_difference_pct
from furtapstim.fit import FULL_SCALE_VPP, RecordError, inband_sndr_db
from furtapstim.fit import tone_error as fit_tone_error
from furtapstim.model import ModelError
from furtapstim.records import PERIOD, cycle_samples, read_wrdata
from furtapstim.show import main as tone_plot, pyplot, tone_fit

CORNERS = ("tt", "slow", "fast")
VDD = 1.8
MODEL_RUN = "tt_sample_1"
NOISE_SPECTRUM = "noise_balanced_spectrum.txt"
# The noise row runs at both ends of supply and temperature; its worst point is plotted.
NOISE_CORNER, NOISE_TEMP, NOISE_VDD = "slow", 100, 1.62
NOISE_POINT = f"{NOISE_CORNER}_temp_{NOISE_TEMP}_vdd_{NOISE_VDD}"   # signoff's run folder of that point
NOISE_LOW, NOISE_HIGH = 1e3, 390e3
DPI = 90


def needed(path, bench, corner, hint=""):
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run the {bench} bench at {corner} first{hint}")
    return path


def dbfs(spectrum, window_sum):
    """Line amplitudes of a one-sided spectrum against the full-scale sine, 0.5 V peak."""
    amplitude = 2 * np.abs(spectrum) / window_sum
    return 20 * np.log10(amplitude / (FULL_SCALE_VPP / 2) + 1e-12)


def tone_error(fit, tone_bin=1):
    """The error that inband_sndr_db counts in the band, with the DC and tone lines left out."""
    _, error = fit_tone_error(fit, tone_bin)
    error[[0, tone_bin]] = np.nan
    return error


def save(figure, picture, plot):
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=DPI)
    plot.close(figure)
    print(f"wrote {picture}")


# TRIM


def trim_plot(spec, picture, plot):
    paths = [needed(spec / "fullscale" / corner / "codes.txt", "fullscale", corner) for corner in CORNERS]
    figure, axis = plot.subplots(figsize=(6, 3.6))
    for corner, path in zip(CORNERS, paths):
        current = read_wrdata(path)["total"]
        middle = (current[31] + current[32]) / 2
        axis.plot(np.arange(64), 100 * (current / middle - 1), marker=".", ms=3, lw=0.8, label=corner)
    axis.axhline(-20, color="grey", lw=0.6, ls="--")
    axis.axhline(20, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale against mid code (%)")
    axis.set_title("Trim, schematic, array current into held summing nodes", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, picture, plot)


# TONE, MODEL AND TRANSISTORS


def tone_model_plot(spec, picture, plot):
    model_path = needed(spec / "model" / MODEL_RUN / "tone" / model.OUTPUT_FILE, "model", MODEL_RUN)
    tone_path = needed(spec / "tone" / "tt" / "tone.txt", "tone", "tt")
    vout, _ = model.read_output(model_path, model.RECORD)
    model_sndr = model.sndr_db(vout)
    fit = tone_fit(tone_path, VDD)
    transistor_sndr = inband_sndr_db(fit)

    # Each spectrum takes the window of its own SNDR figure: Hann for the model, as in sndr_db,
    # and none for the transistors' single tone period, as in inband_sndr_db.
    hann = np.hanning(len(vout))
    size = len(fit.record)
    panels = (
        (f"fts_dac_model, parameters from block simulations ({MODEL_RUN}): in-band SNDR {model_sndr:.1f} dB",
         len(vout), (("C0", "output, Hann window", np.fft.rfft((vout - vout.mean()) * hann), hann.sum()),)),
        (f"transistors with the extracted array, tt, transient without device noise: "
         f"in-band SNDR {transistor_sndr:.1f} dB", size,
         (("C1", "output", np.fft.rfft(fit.record - fit.offset), size),
          ("C2", "error against the fitted ideal response", tone_error(fit), size))),
    )
    figure, axes = plot.subplots(2, 1, figsize=(7, 5.6), sharex=True, sharey=True)
    for axis, (title, cycles, traces) in zip(axes, panels):
        frequency = np.fft.rfftfreq(cycles, PERIOD)
        for colour, name, spectrum, window_sum in traces:
            axis.semilogx(frequency[1:], dbfs(spectrum, window_sum)[1:], lw=0.5, color=colour, label=name)
        axis.axvline(model.BAND_EDGE, color="grey", lw=0.8, ls="--")
        axis.set_title(title, fontsize=8)
        axis.set_ylabel(f"dBFS in {frequency[1] / 1e3:.3g} kHz bins")
        axis.legend(loc="lower left", fontsize=7, title=f"{cycles} cycles", title_fontsize=7)
        axis.grid(True, which="major", lw=0.3)
    axes[-1].set_xlim(1e3, 50e6)
    axes[-1].set_ylim(-180, 10)
    axes[-1].set_xlabel("frequency (Hz)")
    save(figure, picture, plot)


# RAMP, MODEL AGAINST TRANSISTORS


def ramp_plot(spec, picture, plot):
    folder = spec / "agree" / "tt"
    ramp_path = needed(folder / "ramp.txt", "agree", "tt")
    model_path = needed(folder / "model" / model.OUTPUT_FILE, "agree", "tt")
    samples, _ = cycle_samples(ramp_path, VDD)
    samples = samples[RESET_CYCLE:]
    vout, _ = model.read_output(model_path)
    difference_pct, _, _ = mean_difference_pct(samples, vout, SKIP, MEASURED)

    # Cycles count from the one after reset. The model's output at word n is read against
    # the transistors' sample one cycle later, as the bench compares them.
    count = min(len(samples), len(vout) + 1)
    cycles = np.arange(count)
    error_pct = 100 * (samples[1:count] - vout[:count - 1]) / FULL_SCALE_VPP

    figure, (levels, errors) = plot.subplots(2, 1, figsize=(7, 5.2), sharex=True,
                                             gridspec_kw={"height_ratios": (3, 2)})
    levels.plot(cycles, samples[:count], lw=0.9, label="transistors with the extracted array")
    levels.plot(cycles[1:], vout[:count - 1], lw=0.9, ls="--", label="fts_dac_model, parameters from block simulations")
    levels.set_ylabel("outp - outn (V)")
    levels.set_title(f"Ramp from the stimulus logic at tt: mean difference {difference_pct:.3f} % of full scale "
                     f"over {MEASURED} cycles", fontsize=9)
    errors.plot(cycles[1:], error_pct, lw=0.8, color="C2")
    errors.axhline(0, color="grey", lw=0.6)
    errors.set_ylabel("transistors - model (% FS)")
    errors.set_xlabel("clock cycle after reset")
    for axis in (levels, errors):
        axis.axvspan(SKIP, SKIP + MEASURED - 1, color="grey", alpha=0.15, lw=0)
        axis.grid(True, lw=0.3)
    levels.legend(loc="lower right", fontsize=7, title="averaged window shaded", title_fontsize=7)
    save(figure, picture, plot)


# NOISE


def noise_plot(spec, picture, plot):
    # noise_balanced.txt holds only the integrated totals (ngspice's noise2 plot), which
    # noisesum reads. The density comes from the noise1 plot in a file of its own.
    path = needed(spec / "noise" / NOISE_POINT / NOISE_SPECTRUM, "noise", NOISE_CORNER,
                  " (its deck must write frequency and onoise_spectrum of the balanced state there with wrdata)")
    columns = read_wrdata(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    band = (frequency >= NOISE_LOW * (1 - 1e-9)) & (frequency <= NOISE_HIGH)
    if band.sum() < 2:
        raise RecordError(f"{path}: fewer than two points from 1 kHz to 390 kHz")
    frequency, density = frequency[band], density[band]
    power = density ** 2
    total_uv = 1e6 * np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))

    figure, axis = plot.subplots(figsize=(6, 3.6))
    axis.loglog(frequency, density * 1e9, lw=1.0, marker=".", ms=3)
    axis.set_xlim(NOISE_LOW, NOISE_HIGH)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(f".noise estimate at {NOISE_CORNER}, {NOISE_VDD} V, {NOISE_TEMP} C, balanced taps\n"
                    "schematic blocks with the extracted array", fontsize=9)
    axis.text(0.97, 0.92, f"{total_uv:.1f} uV rms from {frequency[0] / 1e3:.0f} kHz to {frequency[-1] / 1e3:.0f} kHz",
              transform=axis.transAxes, ha="right", fontsize=8)
    axis.yaxis.set_major_formatter("{x:.0f}")
    axis.yaxis.set_minor_formatter("{x:.0f}")
    axis.grid(True, which="both", lw=0.3)
    save(figure, picture, plot)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m furtapstim.plots SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(arguments[0]), Path(arguments[1])
    plot = pyplot()
    out.mkdir(parents=True, exist_ok=True)
    try:
        trim_plot(spec, out / "trim.png", plot)
        tone_plot([str(spec / "tone" / "tt"), str(out / "tone.png")])
        tone_model_plot(spec, out / "tone_model.png", plot)
        ramp_plot(spec, out / "ramp.png", plot)
        noise_plot(spec, out / "noise.png", plot)
    except (RecordError, ModelError) as error:
        raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
