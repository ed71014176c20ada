import numpy as np
import pytest

from furtapstim import plots
from furtapstim.fit import fir_levels, inband_sndr_db
from furtapstim.show import pyplot, tone_fit
from furtapstim.weights import WEIGHTS

PLOT = pyplot()


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n")


def write_cycles(path, output, bits):
    """A record that cycle_samples reads back as output and bits: points at the sampling instants only."""
    cycles = len(output)
    time = np.arange(2 * cycles + 1) * 5e-9
    difference = np.repeat(output, 2)
    difference = np.concatenate([[difference[0]], difference])
    level = 1.8 * np.concatenate([[bits[0]], np.repeat(bits, 2)])
    write_table(path, ["time", "v(outp)", "v(outn)", "v(tap0)"],
                [time, 0.9 + difference / 2, 0.9 - difference / 2, level])


def delta_sigma(cycles, period, amplitude=0.7):
    state, bits = 0.0, []
    for value in amplitude * np.sin(2 * np.pi * np.arange(cycles) / period):
        bit = 1 if state + value >= 0 else 0
        state += value - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def model_tone(spec):
    path = spec / "model" / plots.MODEL_RUN / "tone" / "model.out"
    path.parent.mkdir(parents=True)
    count = 1 << 16
    noise = np.random.default_rng(1).normal(0, 1e-5, count)
    vout = 0.354 * np.sin(2 * np.pi * 64 * np.arange(count) / count) + noise
    np.savetxt(path, np.column_stack([vout, vout]), fmt="%.9e")


def transistor_tone(spec):
    bits = delta_sigma(1140, 1024)
    output = np.zeros(len(bits))
    output[len(WEIGHTS):] = 0.68 * fir_levels(bits, WEIGHTS)[:-1]
    write_cycles(spec / "tone" / "tt" / "tone.txt", output, bits)


def agree_ramp(spec):
    folder = spec / "agree" / "tt"
    cycles = 262
    ramp = np.linspace(-0.5, 0.3, cycles)
    bits = np.arange(cycles) % 2
    write_cycles(folder / "ramp.txt", ramp, bits)
    (folder / "model").mkdir(parents=True)
    model = ramp[2:] + 1e-3
    np.savetxt(folder / "model" / "model.out", np.column_stack([model, model]), fmt="%.9e")


def noise_spectrum(spec):
    frequency = np.logspace(3, np.log10(390e3), 52)
    density = 25e-9 * np.sqrt(1 + 2e4 / frequency)
    write_table(spec / "noise" / plots.NOISE_POINT / plots.NOISE_SPECTRUM, ["frequency", "onoise_spectrum"], [frequency, density])


PLOTS = {
    "tone_model": (plots.tone_model_plot, (model_tone, transistor_tone)),
    "ramp": (plots.ramp_plot, (agree_ramp,)),
    "noise": (plots.noise_plot, (noise_spectrum,)),
}


@pytest.mark.parametrize("name", PLOTS)
def test_plot_writes_a_png(tmp_path, name):
    function, writers = PLOTS[name]
    for write in writers:
        write(tmp_path / "spec")
    picture = tmp_path / "doc" / f"{name}.png"
    function(tmp_path / "spec", picture, PLOT)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, bench, file", [
    ("tone_model", "model", "model.out"),
    ("ramp", "agree", "ramp.txt"),
    ("noise", "noise", plots.NOISE_SPECTRUM),
])
def test_missing_input_names_file_and_bench(tmp_path, name, bench, file):
    function, _ = PLOTS[name]
    with pytest.raises(SystemExit, match=rf"{file} is missing; run the {bench} bench"):
        function(tmp_path, tmp_path / "out.png", PLOT)
    assert not (tmp_path / "out.png").exists()


def test_tone_model_plot_needs_the_transistor_record(tmp_path):
    model_tone(tmp_path)
    with pytest.raises(SystemExit, match=r"tone\.txt is missing; run the tone bench at tt"):
        plots.tone_model_plot(tmp_path, tmp_path / "out.png", PLOT)


def test_ramp_plot_needs_the_model_record(tmp_path):
    agree_ramp(tmp_path)
    (tmp_path / "agree" / "tt" / "model" / "model.out").unlink()
    with pytest.raises(SystemExit, match=r"model\.out is missing; run the agree bench at tt"):
        plots.ramp_plot(tmp_path, tmp_path / "out.png", PLOT)


def test_generator_stops_at_the_first_missing_record(tmp_path):
    with pytest.raises(SystemExit, match=r"codes\.txt is missing; run the fullscale bench at tt"):
        plots.main([str(tmp_path / "spec"), str(tmp_path / "doc")])


def test_tone_error_is_what_the_sndr_counts(tmp_path):
    transistor_tone(tmp_path)
    fit = tone_fit(tmp_path / "tone" / "tt" / "tone.txt", 1.8)
    error = plots.tone_error(fit)
    signal = np.abs(np.fft.rfft(fit.record)[1]) ** 2
    assert 10 * np.log10(signal / np.nansum(np.abs(error[1:5]) ** 2)) == pytest.approx(inband_sndr_db(fit), abs=1e-6)
