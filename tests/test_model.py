import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from furtapstim import ciff, model, weights

ROOT = Path(__file__).resolve().parents[1]
STIM_RTL = ["fts_stim.sv", "fts_stim_source.sv", "fts_sine_rom.sv", "fts_ciff.sv", "fts_settle.sv"]
PERIOD = 10e-9
UNIT = 272e-6 / sum(weights.WEIGHTS)

# Tap currents differ from tap to tap and between the two sides, so a reversed
# tap order or swapped sides changes every level.
TAP_ON = [UNIT * w * (1 + 0.011 * k) for k, w in enumerate(weights.WEIGHTS)]
TAP_OFF = [UNIT * w * (1 - 0.007 * k) for k, w in enumerate(weights.WEIGHTS)]


def parameters(**changes):
    values = {
        "period": PERIOD,
        "tap_on": TAP_ON,
        "tap_off": TAP_OFF,
        "charge_00": [0.0] * 16,
        "charge_01": [0.0] * 16,
        "charge_10": [0.0] * 16,
        "charge_11": [0.0] * 16,
        "transresistance": 2450.0,
        "poles": [3e6],
        "offset": 2e-3,
        "noise_inband": 0.0,
    }
    values.update(changes)
    return values


def static_current(word):
    return sum(TAP_ON[k] if word >> k & 1 else -TAP_OFF[k] for k in range(16))


def reference(words, values):
    """The model's equations in numpy, without noise."""
    period = values["period"]
    poles = np.asarray(values["poles"], dtype=float)
    residues = np.array([np.prod([m / (m - p) for m in poles if m != p]) for p in poles])
    decay = np.exp(-2 * np.pi * poles * period)
    weight = (1 - decay) / (2 * np.pi * poles * period)
    state = None
    previous = words[0]
    vout, vmean = np.empty(len(words)), np.empty(len(words))
    for n, word in enumerate(words):
        current = 0.0
        for k in range(16):
            now, before = word >> k & 1, previous >> k & 1
            current += values["tap_on"][k] if now else -values["tap_off"][k]
            current += values[f"charge_{before}{now}"][k] / period
        target = residues * values["transresistance"] * current
        if state is None:
            state = target.copy()
        vmean[n] = values["offset"] + np.sum(target + (state - target) * weight)
        state = decay * state + (1 - decay) * target
        vout[n] = values["offset"] + np.sum(state)
        previous = word
    return vout, vmean


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the model tests cannot run")
    folder = tmp_path_factory.mktemp("model_build")
    sources = {
        "play": ["model/fts_dac_model.sv", "model/fts_model_play.sv"],
        "tone": ["model/fts_dac_model.sv", "model/fts_model_tone.sv"] + [f"rtl/{name}" for name in STIM_RTL],
    }
    built = {}
    for name, files in sources.items():
        image = folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", f"fts_model_{name}", "-o", str(image)]
        result = subprocess.run(command + [str(ROOT / file) for file in files], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert "warning" not in result.stderr.lower(), result.stderr
        built[name] = image
    return built


def play(images, tmp_path, words, seed=1, **changes):
    return model.play(images["play"], parameters(**changes), np.asarray(words), tmp_path / f"run_{seed}", seed)


# DC LEVELS


@pytest.mark.parametrize("word", [0x0000, 0xFFFF, 0x3A5C, 0xC5A3, 0x0001, 0x8000])
def test_constant_word_gives_its_level(images, tmp_path, word):
    vout, vmean = play(images, tmp_path, [word] * 300, poles=[3e6, 40e6, 170e6])
    expected = 2e-3 + 2450.0 * static_current(word)
    assert vout == pytest.approx(np.full(300, expected), rel=1e-9, abs=1e-12)
    assert vmean == pytest.approx(np.full(300, expected), rel=1e-9, abs=1e-12)


def test_tap_zero_is_the_newest_bit(images, tmp_path):
    # The end taps carry unequal currents, so their levels tell them apart.
    first, _ = play(images, tmp_path, [0x0001] * 20)
    last, _ = play(images, tmp_path, [0x8000] * 20, seed=2)
    assert first[-1] == pytest.approx(2e-3 + 2450.0 * (TAP_ON[0] - sum(TAP_OFF[1:])), rel=1e-9)
    assert last[-1] == pytest.approx(2e-3 + 2450.0 * (TAP_ON[15] - sum(TAP_OFF[:15])), rel=1e-9)


# CHARGES


def planted(tap, **charges):
    """The four charges zero but for tap's."""
    values = {}
    for name in ("charge_00", "charge_01", "charge_10", "charge_11"):
        values[name] = [0.0] * 16
        values[name][tap] = charges.get(name, 0.0)
    return values


@pytest.mark.parametrize("name, word, tap, charge", [
    ("charge_11", 0xFFFF, 6, 2.5e-15),
    ("charge_11", 0x0040, 6, -4e-15),
    ("charge_00", 0x0000, 13, 3e-15),
    ("charge_00", 0xDFFF, 13, -1.5e-15),
])
def test_held_bit_adds_its_charge_every_cycle(images, tmp_path, name, word, tap, charge):
    _, plain = play(images, tmp_path, [word] * 200)
    _, charged = play(images, tmp_path, [word] * 200, seed=2, **planted(tap, **{name: charge}))
    assert charged - plain == pytest.approx(np.full(200, 2450.0 * charge / PERIOD), rel=1e-9)


@pytest.mark.parametrize("name, word", [("charge_11", 0x0000), ("charge_00", 0xFFFF),
                                        ("charge_01", 0xFFFF), ("charge_10", 0x0000)])
def test_charge_of_another_state_is_not_taken(images, tmp_path, name, word):
    _, plain = play(images, tmp_path, [word] * 50)
    _, charged = play(images, tmp_path, [word] * 50, seed=2, **planted(6, **{name: 3e-15}))
    assert np.array_equal(charged, plain)


@pytest.mark.parametrize("name, tap, charge", [("charge_01", 5, 3e-15), ("charge_01", 11, -1.2e-15),
                                               ("charge_10", 2, 4e-15), ("charge_10", 9, -2.5e-15)])
def test_toggle_charge_shifts_toggle_mean(images, tmp_path, name, tap, charge):
    words = [(n % 2) << tap for n in range(1000)]
    _, plain = play(images, tmp_path, words)
    _, charged = play(images, tmp_path, words, seed=2, **planted(tap, **{name: charge}))
    shift = np.mean(charged[200:]) - np.mean(plain[200:])
    assert shift == pytest.approx(2450.0 * charge / (2 * PERIOD), rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(3e-15, -5e-15), (-5e-15, 3e-15)])
def test_rising_step_takes_its_charge_in_its_own_cycle(images, tmp_path, rise, fall):
    # One step from 0 to 1 at cycle 100 on tap 4, so only charge_01 may appear,
    # and its area over the record is transresistance * charge / period.
    words = [0x0010 if n >= 100 else 0x0000 for n in range(400)]
    _, plain = play(images, tmp_path, words)
    _, charged = play(images, tmp_path, words, seed=2, **planted(4, charge_01=rise, charge_10=fall))
    difference = charged - plain
    assert np.all(difference[:100] == 0)
    assert abs(difference[100]) > 0.5 * abs(difference).max()
    assert np.sum(difference) == pytest.approx(2450.0 * rise / PERIOD, rel=1e-6)


def pattern_mean_difference(images, folder, **changes):
    """Mean output of every tap at 0101 less every tap at 0011."""
    means = []
    for name, bits in (("p0101", (0, 1, 0, 1)), ("p0011", (0, 0, 1, 1))):
        stream = np.resize(bits, 800 + 15)
        words = [sum(int(stream[n + 15 - k]) << k for k in range(16)) for n in range(800)]
        _, vmean = model.play(images["play"], parameters(**changes), np.array(words), folder / name)
        means.append(np.mean(vmean[400:]))
    return means[0] - means[1]


@pytest.mark.parametrize("transition", [1.5e-15, -1.5e-15])
def test_transition_term_reads_from_0101_against_0011(images, tmp_path, transition):
    # Q_k(a, b) = c3 a'b' with the sum of the transition terms -2 * sum(c3) planted,
    # and linear terms beside it, which the two patterns see alike.
    share = np.array(weights.WEIGHTS, dtype=float) / sum(weights.WEIGHTS)
    c3 = -transition / 2 * share
    c1 = 4e-15 * share
    c2 = -100e-15 * share
    c0 = 2e-15 * share
    charges = {f"charge_{a}{b}": list(c0 + c1 * (2 * a - 1) + c2 * (2 * b - 1) + c3 * (2 * a - 1) * (2 * b - 1))
               for a in (0, 1) for b in (0, 1)}
    plain = pattern_mean_difference(images, tmp_path / "plain")
    charged = pattern_mean_difference(images, tmp_path / "charged", **charges)
    assert abs(plain) < 1e-9
    assert charged == pytest.approx(2450.0 * transition / (2 * PERIOD), rel=1e-4)


# FILTER


def step_words(before, after, step_at=50, count=400):
    return [before if n < step_at else after for n in range(count)]


def test_one_pole_step_response(images, tmp_path):
    pole = 5e6
    vout, vmean = play(images, tmp_path, step_words(0x0000, 0xFFFF), poles=[pole])
    step = 2450.0 * (static_current(0xFFFF) - static_current(0x0000))
    start = 2e-3 + 2450.0 * static_current(0x0000)
    a = math.exp(-2 * math.pi * pole * PERIOD)
    held = np.arange(1, 351)
    assert vout[:50] == pytest.approx(np.full(50, start), rel=1e-9)
    assert vout[50:] - start == pytest.approx(step * (1 - a ** held), rel=1e-7, abs=1e-10)

    # exact mean of R*I*(1 - exp(-w t)) over each cycle
    w = 2 * math.pi * pole
    t0, t1 = (held - 1) * PERIOD, held * PERIOD
    mean = step * (1 - (np.exp(-w * t0) - np.exp(-w * t1)) / (w * PERIOD))
    assert vmean[50:] - start == pytest.approx(mean, rel=1e-7, abs=1e-10)


@pytest.mark.parametrize("poles", [[4e6, 30e6], [30e6, 4e6]])
def test_two_pole_step_response(images, tmp_path, poles):
    vout, vmean = play(images, tmp_path, step_words(0xFFFF, 0x0000), poles=poles)
    step = 2450.0 * (static_current(0x0000) - static_current(0xFFFF))
    start = 2e-3 + 2450.0 * static_current(0xFFFF)
    w1, w2 = 2 * math.pi * 4e6, 2 * math.pi * 30e6
    t = np.arange(0, 351) * PERIOD
    response = step * (1 - (w2 * np.exp(-w1 * t) - w1 * np.exp(-w2 * t)) / (w2 - w1))
    integral = step * (t - (w2 / w1 * (1 - np.exp(-w1 * t)) - w1 / w2 * (1 - np.exp(-w2 * t))) / (w2 - w1))
    assert vout[50:] - start == pytest.approx(response[1:], rel=1e-7, abs=1e-10)
    assert vmean[50:] - start == pytest.approx(np.diff(integral) / PERIOD, rel=1e-7, abs=1e-10)


def test_tone_image_matches_the_equations(images, tmp_path):
    charges = {f"charge_{a}{b}": [(1 + 2 * a + b) * 1e-15 * (1 + 0.1 * k) * (-1) ** (a + k) for k in range(16)]
               for a in (0, 1) for b in (0, 1)}
    values = parameters(poles=[3e6, 150e6], **charges)
    vout, vmean = model.tone(images["tone"], values, tmp_path / "tone")
    assert len(vout) == model.RECORD

    # 4 reset edges and the first edge after reset see the reset word, and the
    # record starts after 2048 edges that follow reset.
    stimulus = ciff.Stimulus(mode="sine", sine_step=16384, sine_amplitude=46396)
    stream = ciff.taps(ciff.simulate(stimulus, 2047 + model.RECORD))
    words = [ciff.TAP_RESET] * 5 + list(stream)
    expected_out, expected_mean = reference(words, values)
    assert vout == pytest.approx(expected_out[-model.RECORD:], rel=1e-8, abs=1e-10)
    assert vmean == pytest.approx(expected_mean[-model.RECORD:], rel=1e-8, abs=1e-10)


# NOISE


def test_noise_reads_its_inband_rms(images, tmp_path):
    silent = {"tap_on": [0.0] * 16, "tap_off": [0.0] * 16, "offset": 0.0, "noise_inband": 20e-6}
    vout, vmean = play(images, tmp_path, [0x5555] * model.RECORD, seed=7, **silent)
    assert np.array_equal(vout, vmean)
    assert np.std(vout) == pytest.approx(20e-6 * math.sqrt(128), rel=0.02)
    assert model.inband_rms(vout, PERIOD) == pytest.approx(20e-6, rel=0.10)

    again, _ = play(images, tmp_path, [0x5555] * model.RECORD, seed=7, **silent)
    other, _ = play(images, tmp_path, [0x5555] * model.RECORD, seed=8, **silent)
    assert np.array_equal(vout, again)
    assert abs(np.corrcoef(vout, other)[0, 1]) < 0.02


def test_noise_adds_to_the_signal(images, tmp_path):
    quiet, _ = play(images, tmp_path, [0x3A5C] * 2000)
    noisy, _ = play(images, tmp_path, [0x3A5C] * 2000, seed=3, noise_inband=20e-6)
    assert np.mean(noisy - quiet) == pytest.approx(0, abs=3 * 20e-6 * math.sqrt(128) / math.sqrt(2000))
    assert np.std(noisy - quiet) == pytest.approx(20e-6 * math.sqrt(128), rel=0.05)


# BROKEN INPUTS


def run_raw(images, folder, text, extra=()):
    folder.mkdir(exist_ok=True)
    (folder / "taps.txt").write_text("5555\n" * 10)
    params = folder / "model.params"
    if text is not None:
        params.write_text(text)
    command = ["vvp", "-n", str(images["play"]), f"+model_params={params}", f"+taps={folder / 'taps.txt'}",
               f"+out={folder / 'out.txt'}", *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def good_text():
    values = model.checked_parameters(parameters(poles=[3e6, 90e6]))
    lines = ["# model parameters", ""]
    lines += [f"{name}  " + "\t".join(repr(value) for value in numbers) + "  # comment" for name, numbers in values.items()]
    return "\n".join(lines) + "\n"


def test_well_formed_file_runs(images, tmp_path):
    result = run_raw(images, tmp_path / "good", good_text())
    assert result.returncode == 0, result.stdout + result.stderr
    vout, vmean = model.read_output(tmp_path / "good" / "out.txt", 10)
    assert vout[0] == pytest.approx(2e-3 + 2450.0 * static_current(0x5555), rel=1e-9)


@pytest.mark.parametrize("case", [
    "missing file", "missing name", "unknown name", "repeated name", "short count", "long count", "no poles",
    "four poles", "garbled value", "number with suffix", "equal poles", "zero period",
])
def test_broken_parameter_file_fails(images, tmp_path, case):
    lines = good_text().splitlines()
    index = {line.split()[0]: number for number, line in enumerate(lines) if line and not line.startswith("#")}
    if case == "missing name":
        del lines[index["offset"]]
    elif case == "unknown name":
        lines.append("gain 1.0")
    elif case == "repeated name":
        lines.append("offset 0.0")
    elif case == "short count":
        lines[index["tap_on"]] = "tap_on " + " ".join(["1e-6"] * 15)
    elif case == "long count":
        lines[index["charge_11"]] = "charge_11 " + " ".join(["0"] * 17)
    elif case == "no poles":
        lines[index["poles"]] = "poles"
    elif case == "four poles":
        lines[index["poles"]] = "poles 1e6 2e6 3e6 4e6"
    elif case == "garbled value":
        lines[index["transresistance"]] = "transresistance 2,45e3"
    elif case == "number with suffix":
        lines[index["transresistance"]] = "transresistance 2.45k"
    elif case == "equal poles":
        lines[index["poles"]] = "poles 3e6 3e6"
    elif case == "zero period":
        lines[index["period"]] = "period 0"
    text = None if case == "missing file" else "\n".join(lines) + "\n"
    result = run_raw(images, tmp_path / "bad", text)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


@pytest.mark.parametrize("content", [None, "", "5555\n12g4\n", "5555\n123\n", "5555\n12345\n", "5555\n\n5555\n"])
def test_broken_tap_file_fails(images, tmp_path, content):
    folder = tmp_path / "taps"
    folder.mkdir()
    model.write_parameters(parameters(), folder / "model.params")
    if content is not None:
        (folder / "taps.txt").write_text(content)
    command = ["vvp", "-n", str(images["play"]), f"+model_params={folder / 'model.params'}",
               f"+taps={folder / 'taps.txt'}", f"+out={folder / 'out.txt'}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_python_checks_parameters(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.write_parameters({k: v for k, v in parameters().items() if k != "offset"}, tmp_path / "p")
    with pytest.raises(model.ModelError, match="unknown"):
        model.write_parameters(parameters(gain=1.0), tmp_path / "p")
    with pytest.raises(model.ModelError, match="16 values"):
        model.write_parameters(parameters(tap_on=[1e-6] * 15), tmp_path / "p")
    with pytest.raises(model.ModelError, match="1 to 3"):
        model.write_parameters(parameters(poles=[1e6, 2e6, 3e6, 4e6]), tmp_path / "p")
    with pytest.raises(model.ModelError, match="NaN"):
        model.write_parameters(parameters(offset=float("nan")), tmp_path / "p")
    with pytest.raises(model.ModelError, match="not numbers"):
        model.write_parameters(parameters(offset="2 mV"), tmp_path / "p")
    path = model.write_parameters(parameters(poles=[3e6, 90e6]), tmp_path / "p")
    assert model.read_parameters(path) == model.checked_parameters(parameters(poles=[3e6, 90e6]))


def test_python_run_raises_on_failure(images, tmp_path):
    with pytest.raises(model.ModelError, match="exited"):
        model.play(images["play"], parameters(poles=[3e6, 3e6]), np.array([0x5555] * 4), tmp_path / "equal")
    with pytest.raises(model.ModelError, match="no such model image"):
        model.play(tmp_path / "none.vvp", parameters(), np.array([0x5555] * 4), tmp_path / "none")
    with pytest.raises(model.ModelError, match="tap words"):
        model.play(images["play"], parameters(), np.array([0x10000]), tmp_path / "wide")


def test_read_output_refuses_bad_records(tmp_path):
    path = tmp_path / "out.txt"
    with pytest.raises(model.ModelError, match="no output"):
        model.read_output(path)
    path.write_text("1.0e-3 1.0e-3\n2.0e-3\n")
    with pytest.raises(model.ModelError, match=":2:"):
        model.read_output(path)
    path.write_text("1.0e-3 1.0e-3\nnan 1.0\n")
    with pytest.raises(model.ModelError, match="NaN"):
        model.read_output(path)
    path.write_text("1.0e-3 2.0e-3\n")
    with pytest.raises(model.ModelError, match="1 cycles, 2 expected"):
        model.read_output(path, 2)
    vout, vmean = model.read_output(path, 1)
    assert (vout[0], vmean[0]) == (1.0e-3, 2.0e-3)


# FIGURES


def sine(amplitude, signal_bin, count=model.RECORD):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + 0.3)


def test_sndr_reads_a_planted_harmonic():
    record = 0.1 + sine(0.35, 64) + sine(0.35 * 10 ** (-70 / 20), 192)
    assert model.sndr_db(record) == pytest.approx(70.0, abs=0.5)


def test_sndr_reads_planted_noise():
    # Hann-windowed white noise fills the 251 in-band bins that are not the tone's
    # (bins 3 to 256 less 63 to 65), each with 2/N of its power.
    sigma = 1e-3
    noise = np.random.default_rng(11).normal(0, sigma, model.RECORD)
    expected = 10 * math.log10((0.35 ** 2 / 2) / (sigma ** 2 * 251 * 2 / model.RECORD))
    assert model.sndr_db(sine(0.35, 64) + noise) == pytest.approx(expected, abs=0.5)


def test_sndr_refuses_other_lengths():
    with pytest.raises(ValueError):
        model.sndr_db(sine(0.35, 64, 1 << 15))


def test_tone_vpp_reads_the_tone_alone():
    record = 0.1 + sine(0.35, 64) + sine(0.01, 192) + sine(0.2, 2000)
    assert model.tone_vpp(record) == pytest.approx(0.7, rel=1e-9)


def test_tone_vpp_refuses_bad_records():
    with pytest.raises(ValueError):
        model.tone_vpp(sine(0.35, 64, 1 << 15))
    with pytest.raises(ValueError):
        model.tone_vpp(np.full(model.RECORD, np.nan))


def test_inband_rms_of_known_lines():
    inside = sine(1e-3, 100)    # 152.6 kHz
    outside = sine(1.0, 2000)   # 3.05 MHz
    assert model.inband_rms(inside + outside + 0.5, PERIOD) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)
    assert model.inband_rms(outside, PERIOD) < 1e-12
    edge = sine(1e-3, 256) + sine(1e-3, 257)  # 390.625 kHz is in, the next line out
    assert model.inband_rms(edge, PERIOD) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)


def test_inband_rms_refuses_bad_input():
    with pytest.raises(ValueError):
        model.inband_rms([1.0, float("nan")] * 20, PERIOD)
    with pytest.raises(ValueError):
        model.inband_rms(np.zeros(1024), 1e-5)  # band above half the sample rate


def test_out_of_band_rms_of_known_lines():
    # 1 mV at 3.05 MHz, 2 mV at 45.8 MHz and 0.5 mV at Nyquist, beside an in-band tone
    tone = 0.1 + sine(0.35, 64) + sine(0.35, 256)
    nyquist = 0.5e-3 * (-1.0) ** np.arange(model.RECORD)
    record = tone + sine(1e-3, 2000) + sine(2e-3, 30000) + nyquist
    expected = math.sqrt(1e-3 ** 2 / 2 + 2e-3 ** 2 / 2 + 0.5e-3 ** 2)
    assert model.out_of_band_rms(record, PERIOD) == pytest.approx(expected, rel=1e-6)


def test_out_of_band_rms_of_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(5).normal(0, sigma, model.RECORD)
    expected = sigma * math.sqrt(1 - 2 * model.BAND_EDGE * PERIOD)
    assert model.out_of_band_rms(noise, PERIOD) == pytest.approx(expected, rel=0.02)


def test_out_of_band_part_keeps_the_lines_above_the_band():
    outside = sine(1e-3, 2000) + 0.5e-3 * (-1.0) ** np.arange(model.RECORD)
    part = model.out_of_band_part(0.1 + sine(0.35, 64) + sine(0.35, 256) + outside, PERIOD)
    assert part == pytest.approx(outside, abs=1e-12)
    assert np.sqrt(np.mean(part ** 2)) == pytest.approx(model.out_of_band_rms(outside, PERIOD), rel=1e-9)
    with pytest.raises(ValueError):
        model.out_of_band_part([1.0, float("nan")] * 20, PERIOD)


def test_out_of_band_rms_of_an_inband_tone_is_zero():
    assert model.out_of_band_rms(0.2 + sine(0.35, 64), PERIOD) < 1e-12
    assert model.out_of_band_rms(sine(0.35, 256), PERIOD) < 1e-12  # 390.625 kHz is in band
    assert model.out_of_band_rms(sine(1e-3, 257), PERIOD) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("record", [None, [], "0.1 0.2", np.zeros((2, 512)), [0.0] * 8,
                                    [1.0, float("nan")] * 20, [1.0, float("inf")] * 20])
def test_out_of_band_rms_refuses_bad_input(record):
    with pytest.raises(ValueError):
        model.out_of_band_rms(record, PERIOD)


def test_out_of_band_rms_refuses_a_bad_edge():
    with pytest.raises(ValueError):
        model.out_of_band_rms(np.zeros(1024), PERIOD, edge=50e6)
    with pytest.raises(ValueError):
        model.out_of_band_rms(np.zeros(1024), 0.0)
