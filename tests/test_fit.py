import math

import numpy as np
import pytest

from furtapstim.fit import (RecordError, common_mode_error_mv, fir_levels, fit_record, fit_records, inband_sndr_db, isi_diff_pct,
                            periodic_mean, single_pole)

WEIGHTS = [1, 2, 4, 7, 11, 15, 18, 20, 20, 18, 15, 11, 7, 4, 2, 1]
NOMINAL_GAIN = 0.5 / 0.75          # volts per unit of u at exactly 1.0 Vpp


def modulate(inputs):
    """Second-order one-bit modulator, enough to give a realistic stream."""
    first = second = 0.0
    bits = []
    for value in inputs:
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        first += value - feedback
        second += first - feedback
        bits.append(bit)
    return np.array(bits)


def output(bits, gain, tau=5.3, delay=0.3, offset=0.002, noise_uv=50, seed=7):
    levels = fir_levels(bits, WEIGHTS)
    rng = np.random.default_rng(seed)
    return gain * single_pole(levels, tau, delay) + offset + rng.normal(0, noise_uv * 1e-6, len(levels))


def full_scale_records(error_pct, cycles=200):
    gain = NOMINAL_GAIN * (1 + error_pct / 100)
    records = []
    for level in (0.75, -0.75):
        bits = modulate(np.full(cycles + len(WEIGHTS) - 1, level))
        records.append((output(bits, gain), bits))
    return records


# GAIN FIT

@pytest.mark.parametrize("planted", [0.30, -0.30])
def test_planted_gain_error_reads_back_with_its_sign(planted):
    fit = fit_records(full_scale_records(planted), WEIGHTS)
    assert fit.gain_error_pct() == pytest.approx(planted, abs=0.02)


def test_factor_of_two_reads_as_doubled_full_scale():
    fit = fit_records(full_scale_records(100.0), WEIGHTS)
    assert fit.gain_error_pct() == pytest.approx(100.0, abs=0.05)


def test_fit_recovers_pole_and_delay():
    fit = fit_records(full_scale_records(0.0), WEIGHTS)
    assert fit.tau == pytest.approx(5.3, rel=0.05)
    assert fit.delay == pytest.approx(0.3, abs=0.03)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="at least 200"):
        fit_records(full_scale_records(0.3, cycles=150), WEIGHTS)
    with pytest.raises(RecordError, match="at least 80"):
        fit_records(full_scale_records(0.3, cycles=79), WEIGHTS, least=80)


@pytest.mark.parametrize("planted", [0.30, -0.30])
def test_shorter_records_read_the_planted_gain(planted):
    # the fullscale bench fits 80 cycles after its skip
    fit = fit_records(full_scale_records(planted, cycles=80), WEIGHTS, least=80)
    assert fit.gain_error_pct() == pytest.approx(planted, abs=0.02)


def test_garbled_inputs_fail():
    (samples, bits), _ = full_scale_records(0.0)
    with pytest.raises(RecordError, match="0 or 1"):
        fit_record(samples, np.where(bits == 1, 2, 0), WEIGHTS)
    broken = samples.copy()
    broken[10] = np.nan
    with pytest.raises(RecordError, match="NaN"):
        fit_record(broken, bits, WEIGHTS)
    with pytest.raises(RecordError, match="samples"):
        fit_record(samples[:-1], bits, WEIGHTS)
    with pytest.raises(RecordError, match="not numbers"):
        fit_record(["x"] * len(samples), bits, WEIGHTS)
    with pytest.raises(RecordError, match="no record"):
        fit_records([], WEIGHTS)


# TONE SNDR

def tone_record(gain, third_dbc=None):
    settle, analysed = 100, 1024
    count = settle + analysed + len(WEIGHTS) - 1
    phase = 2 * math.pi * np.arange(count) / 1024
    bits = modulate(0.75 * 10 ** (-3 / 20) * np.sin(phase))
    samples = output(bits, gain, delay=0.2, noise_uv=0)
    if third_dbc is not None:
        body = samples[settle:]
        first = 2 * abs(np.fft.rfft(body)[1]) / len(body)
        samples = samples + first * 10 ** (third_dbc / 20) * np.sin(3 * phase[len(WEIGHTS) - 1:] + 0.4)
    return samples, bits, settle


def test_gain_and_delay_error_leave_clean_sndr():
    samples, bits, settle = tone_record(NOMINAL_GAIN * 1.003)
    fit = fit_record(samples, bits, WEIGHTS, skip=settle)
    assert len(fit.record) == 1024
    assert inband_sndr_db(fit) > 100


def test_planted_third_harmonic_reads_back():
    samples, bits, settle = tone_record(NOMINAL_GAIN, third_dbc=-70)
    fit = fit_record(samples, bits, WEIGHTS, skip=settle)
    assert inband_sndr_db(fit) == pytest.approx(70, abs=0.5)


def test_harmonic_outside_band_is_not_counted():
    samples, bits, settle = tone_record(NOMINAL_GAIN)
    phase = 2 * math.pi * np.arange(len(samples)) / 1024
    samples = samples + 1e-3 * np.sin(9 * phase)
    fit = fit_record(samples, bits, WEIGHTS, skip=settle)
    assert inband_sndr_db(fit) > 90


# ISI MEANS

def test_periodic_mean_of_a_whole_number_of_periods():
    times = np.sort(np.concatenate([np.linspace(0, 1e-6, 777), np.random.default_rng(3).uniform(0, 1e-6, 500)]))
    values = 0.3 + 0.2 * np.sin(2 * math.pi * times / 40e-9)
    assert periodic_mean(times, values, 40e-9, 600e-9, 10) == pytest.approx(0.3, abs=2e-6)


def test_periodic_mean_window_outside_record_fails():
    times = np.linspace(0, 1e-6, 100)
    with pytest.raises(RecordError, match="outside"):
        periodic_mean(times, times, 40e-9, 600e-9, 11)
    with pytest.raises(RecordError, match="decrease"):
        periodic_mean(times[::-1], times, 40e-9, 100e-9, 2)


def test_isi_difference_is_a_magnitude_in_either_order():
    assert isi_diff_pct(0.1003, 0.1000) == pytest.approx(0.03, rel=1e-6)
    assert isi_diff_pct(0.1000, 0.1003) == pytest.approx(0.03, rel=1e-6)
    assert isi_diff_pct(-0.001, 0.0) == pytest.approx(0.1, rel=1e-6)


# START-UP COMMON MODE

def test_common_mode_error_is_a_magnitude():
    assert common_mode_error_mv(0.95, 0.87, 0.9) == pytest.approx(10.0)
    assert common_mode_error_mv(0.85, 0.93, 0.9) == pytest.approx(10.0)


def test_outputs_stuck_low_read_far_beyond_the_limit():
    assert common_mode_error_mv(0.0, 0.0, 0.9) == pytest.approx(900.0)
    assert common_mode_error_mv(0.0, 0.0, 0.9) > 20


def test_missing_level_fails():
    with pytest.raises(RecordError, match="not a number"):
        common_mode_error_mv(float("nan"), 0.9, 0.9)
    with pytest.raises(RecordError, match="not a number"):
        common_mode_error_mv(None, 0.9, 0.9)


def test_linear_phase_error_at_the_tone_is_not_distortion():
    samples, bits, settle = tone_record(NOMINAL_GAIN)
    fit = fit_record(samples, bits, WEIGHTS, skip=settle)
    fit.model = fit.offset + (fit.model - fit.offset) * 1.01
    assert inband_sndr_db(fit) > 100


def test_second_harmonic_reads_back():
    samples, bits, settle = tone_record(NOMINAL_GAIN)
    body = samples[settle:]
    first = 2 * abs(np.fft.rfft(body)[1]) / len(body)
    phase = 2 * math.pi * np.arange(len(samples)) / 1024
    fit = fit_record(samples + first * 10 ** (-66 / 20) * np.cos(2 * phase), bits, WEIGHTS, skip=settle)
    assert inband_sndr_db(fit) == pytest.approx(66, abs=0.5)


# RECORD FROM THE RESET STATE

@pytest.mark.parametrize("planted", [0.30, -0.30])
def test_record_from_reset_reads_planted_gain(planted):
    from furtapstim.records import with_reset_history
    gain = NOMINAL_GAIN * (1 + planted / 100)
    records = []
    for level in (0.75, -0.75):
        bits = np.concatenate([[1], modulate(np.full(260, level))])
        stream = with_reset_history(bits)
        # The output starts settled at mid-scale, as the reset state leaves it, then a 1 mV glitch.
        samples = output(stream, gain) - 0.002
        samples[:3] += 1e-3 * np.exp(-np.arange(3) / 5.3)
        records.append((samples, stream))
    fit = fit_records(records, WEIGHTS, skip=60)
    assert fit.gain_error_pct() == pytest.approx(planted, abs=0.02)
