import sys
from pathlib import Path

import numpy as np

from furtapstim.fit import fit_record, inband_sndr_db
from furtapstim.records import cycle_samples
from furtapstim.weights import WEIGHTS

ANALYSED, SETTLING = 1024, 100


def tone_fit(record, vdd):
    """Fit of the last 1024 cycles of a tone record, after 100 settling cycles."""
    samples, bits = cycle_samples(record, vdd)
    first = len(bits) - ANALYSED - SETTLING - (len(WEIGHTS) - 1)
    return fit_record(samples[first + len(WEIGHTS) - 1:], bits[first:], WEIGHTS, skip=SETTLING)


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        raise SystemExit("error: the plots need matplotlib (python3 -m pip install matplotlib)") from None
    return plot


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m furtapstim.show RUN_FOLDER PNG")
    folder, picture = Path(arguments[0]), Path(arguments[1])
    record = folder / "tone.txt"
    if not record.is_file():
        raise SystemExit(f"error: {record} is missing; run the tone bench first")
    plot = pyplot()
    fit = tone_fit(record, 1.8)
    sndr = inband_sndr_db(fit)
    print(f"in-band SNDR {sndr:.1f} dB, full scale {2 * 0.75 * fit.gain:.4f} Vpp at the middle trim code")

    figure, (wave, spectrum) = plot.subplots(2, 1, figsize=(7, 6))
    time = np.arange(len(fit.record)) * 10e-3
    wave.plot(time, fit.record, lw=0.6, label="transistor output, once a cycle")
    wave.plot(time, fit.model, lw=1.0, label="fitted ideal response")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("outp - outn (V)")
    wave.legend(loc="upper right", fontsize=8)
    frequency = np.fft.rfftfreq(len(fit.record), 10e-9) / 1e6
    level = 20 * np.log10(np.abs(np.fft.rfft(fit.record)) / len(fit.record) * 2 + 1e-12)
    residual = 20 * np.log10(np.abs(np.fft.rfft(fit.residual)) / len(fit.record) * 2 + 1e-12)
    spectrum.semilogx(frequency[1:], level[1:], lw=0.6, label="output")
    spectrum.semilogx(frequency[1:], residual[1:], lw=0.6, label="residual of the fit")
    spectrum.axvline(0.3906, color="grey", lw=0.8, ls="--")
    spectrum.set_xlabel("frequency (MHz)")
    spectrum.set_ylabel("dBV")
    spectrum.set_title(f"-3 dBFS tone at tt, transistors with the extracted array: in-band SNDR {sndr:.1f} dB", fontsize=9)
    spectrum.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main(sys.argv[1:])
