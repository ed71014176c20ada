import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from furtapstim import ciff

ROOT = Path(__file__).resolve().parents[1]


# NTF AND COEFFICIENTS


def test_ntf_meets_its_out_of_band_gain():
    numerator, denominator = ciff.design()
    assert ciff.ntf_peak(numerator, denominator) == pytest.approx(ciff.HINF, abs=1e-3)
    assert np.all(np.abs(np.roots(denominator)) < 1)
    assert np.allclose(np.abs(np.roots(numerator)), 1)


def test_ntf_zeros_sit_at_the_optimum():
    angles = np.sort(np.abs(np.angle(ciff.ntf_zeros())))
    assert angles[0] == 0
    assert angles[2] == pytest.approx(math.sqrt(0.6) * math.pi / ciff.OSR)


def test_rtl_coefficients_come_from_the_design():
    numerator, denominator = ciff.design()
    coefficients = ciff.quantize(*ciff.loop_products(numerator, denominator))
    assert coefficients == {"a1": ciff.A1, "a2": ciff.A2, "a3": ciff.A3, "g1": ciff.G1}


def test_realization_reproduces_the_ntf():
    numerator, denominator = ciff.design()
    k1, k2, k3, r = ciff.loop_products(numerator, denominator)
    unquantized = {"a1": k1 / 0.5 * 64, "a2": k2 / 0.25 * 64, "a3": k3 / (0.25 / 128) * 64, "g1": r * 128 * 64}
    real_num, real_den = ciff.realized_ntf(**unquantized)
    assert np.allclose(real_num, numerator, atol=1e-12)
    assert np.allclose(real_den, denominator, atol=1e-12)


def test_quantized_ntf_stays_close():
    numerator, denominator = ciff.design()
    real_num, real_den = ciff.realized_ntf()
    assert ciff.ntf_peak(real_num, real_den) == pytest.approx(ciff.HINF, abs=0.01)
    ideal = 20 * math.log10(ciff.inband_rms(numerator, denominator))
    realized = 20 * math.log10(ciff.inband_rms(real_num, real_den))
    assert abs(realized - ideal) < 0.2


def test_sine_rom_is_current():
    assert (ROOT / "rtl" / "fts_sine_rom.sv").read_text() == ciff.rom_source()


def test_sine_table_shape():
    table = ciff.sine_table()
    assert len(table) == 256
    assert table == sorted(table)
    assert 32760 < table[-1] <= 32767
    assert table[0] == round(32767 * math.sin(math.pi / 1024))


# DC RUNS


@pytest.mark.parametrize("level", [32767, -32768])
def test_full_scale_dc_stays_bounded(level):
    cycles = 1 << 17
    bits, states = ciff.simulate(ciff.Stimulus(dc_level=level), cycles, trace_states=True)
    peak = np.abs(states).max(axis=0)
    for value, width in zip(peak, ciff.STATE_BITS):
        assert value < 2 ** (width - 2), "less than one bit of headroom"
    assert np.array_equal(bits, ciff.simulate(ciff.Stimulus(dc_level=level), cycles))


@pytest.mark.parametrize("u", [0.75, -0.75, 0.3141, -0.5, 0.0021])
def test_dc_mean_equals_input(u):
    cycles = 1 << 16
    code = ciff.dc_code(u)
    exact = ciff.FULL_SCALE * code / 32768
    mean = ciff.bipolar(ciff.simulate(ciff.Stimulus(dc_level=code), cycles)).mean()
    # the first integrator bounds the error of the mean to its swing over the record
    assert abs(mean - exact) < 4 / cycles


def test_ramp_is_a_clamped_triangle():
    step = 256
    cycles = 1200
    ramp, rising, expected = -32768, True, [0]
    for _ in range(cycles - 1):
        expected.append(ramp)
        ramp = ramp + step if rising else ramp - step
        if ramp > 32767:
            ramp, rising = 32767, False
        elif ramp < -32768:
            ramp, rising = -32768, True
    expected = ciff.FULL_SCALE * np.array(expected) / 32768

    bits = ciff.bipolar(ciff.simulate(ciff.Stimulus(mode="ramp", ramp_step=step), cycles))
    window = np.ones(128) / 128
    error = np.convolve(bits, window, mode="valid") - np.convolve(expected, window, mode="valid")
    assert np.abs(error).max() < 0.03
    assert expected.max() == pytest.approx(0.75, abs=1e-4) and expected.min() == -0.75


# TONE


def test_inband_sqnr_known_answer():
    rng = np.random.default_rng(7)
    count = 1 << 16
    amplitude = 0.5
    sigma = 1e-3
    n = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * 64 * n / count) + rng.normal(0, sigma, count)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / ciff.OSR))
    assert ciff.inband_sqnr(record, 64) == pytest.approx(expected, abs=0.5)


def test_m3dbfs_tone_sqnr():
    sqnr = ciff.tone_sqnr(-3.0)
    assert sqnr > 93
    assert ciff.tone_sqnr(-3.0 - 20) < sqnr - 15


def test_pattern_mode_repeats_pattern():
    bits = ciff.simulate(ciff.Stimulus(mode="pattern", pattern=0b0011), 12)
    assert list(bits) == [0, 0, 1, 1] * 3


# BAD INPUT


@pytest.mark.parametrize("arguments, error", [
    ({"mode": "square"}, ValueError),
    ({"mode": None}, ValueError),
    ({"dc_level": 32768}, ValueError),
    ({"dc_level": -40000}, ValueError),
    ({"dc_level": 0.5}, TypeError),
    ({"dc_level": "100"}, TypeError),
    ({"dc_level": True}, TypeError),
    ({"ramp_step": -1}, ValueError),
    ({"sine_step": 1 << 24}, ValueError),
    ({"sine_amplitude": 1 << 16}, ValueError),
    ({"pattern": 16}, ValueError),
])
def test_bad_stimulus_raises(arguments, error):
    with pytest.raises(error):
        ciff.Stimulus(**arguments)


def test_bad_run_raises():
    with pytest.raises(TypeError):
        ciff.simulate({"mode": "dc"}, 100)
    with pytest.raises(ValueError):
        ciff.simulate(ciff.Stimulus(), 0)
    with pytest.raises(ValueError):
        ciff.inband_sqnr(np.zeros(100), 10)
    with pytest.raises(ValueError):
        ciff.inband_sqnr(np.full(1 << 14, np.nan), 16)
    with pytest.raises(ValueError):
        ciff.design(hinf=2.5)


# CARRY-SAVE WRAP

WIDTH = ciff.STATE_WIDTH
MASK = (1 << WIDTH) - 1


def signed(value, bits=WIDTH):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def wrapped_pair(value):
    """Vectors holding value whose signed sum is off by 2**WIDTH, each reading 01 or 10 at the top."""
    total = (1 << (WIDTH - 1)) - 1 if value < 0 else 1 << (WIDTH - 1)
    carry = (value - total) & MASK
    assert total >> (WIDTH - 2) == carry >> (WIDTH - 2) in (1, 2)
    assert signed(total) + signed(carry) == value + (1 << WIDTH if value < 0 else -(1 << WIDTH))
    return total, carry


def test_wrap_is_read_from_the_top_bits():
    assert ciff.pair_wrap(*wrapped_pair(-3)) == 1
    assert ciff.pair_wrap(*wrapped_pair(5)) == -1
    assert ciff.pair_wrap(0x0C000000, 0x14000000) == 0  # large vectors of opposite sign, no wrap
    assert ciff.pair_wrap(3, MASK) == 0


@pytest.mark.parametrize("values, sample", [
    ((-98765, 123457, -5000003), 12345),
    ((201326, -333333, 4000001), -32768),
    ((-3, 5, -7), 0),
])
@pytest.mark.parametrize("last_bit", [0, 1])
def test_wrapped_pairs_update_as_exact_integers(values, sample, last_bit):
    x1, x2, x3 = values
    pairs = [wrapped_pair(value) for value in values]
    registers = (*pairs[0], *pairs[1], *pairs[2], 0, last_bit)
    result = ciff.loop_step(registers, sample)
    got = [signed(result[k] + result[k + 1]) for k in (0, 2, 4)]

    sign = 1 if last_bit else -1
    first, second, third = ciff.LAGGED_FEEDBACK
    resonator = Fraction(3 * x3, 2 ** 13)
    assert got[0] == x1 + 3 * sample - sign * first
    assert abs(got[1] - (x2 + x1 - resonator - sign * second)) < 2
    assert abs(got[2] - (x3 + x2 + x1 - resonator - sign * third)) < 2

    # 64 y in units of 2**-9, so that every term is an integer, with the lagged bit
    unit = 2 ** 18
    exact = 34304 * x1 + 7424 * x2 + 906 * x3 + 196608 * sample - sign * unit * ciff.QUANTIZER_LAGGED
    error = signed(result[6], ciff.QUANTIZER_WIDTH) * unit - exact
    assert -16 * unit < error < 5 * unit
    for previous in (0, 1):
        direct = exact - (1 if previous else -1) * unit * ciff.QUANTIZER_DIRECT
        assert abs(direct) > 16 * unit
        assert ciff.decision(result[6], previous) == (1 if direct >= 0 else 0)


def test_unwrapped_shift_would_be_far_off():
    total, carry = wrapped_pair(-5000003)
    naive = (signed(total) >> 11) + (signed(carry) >> 11) - (signed(total) >> 13) - (signed(carry) >> 13)
    exact = Fraction(3 * -5000003, 2 ** 13)
    assert abs(ciff.resonator_term(total, carry) - exact) < 2
    assert abs(naive - exact) > 2 ** 15


def test_quantizer_terms_hold_the_coefficients():
    def weight(terms):
        return sum(sign * Fraction(1, 2 ** shift) for shift, sign in terms) * 2 ** ciff.QUANTIZER_SHIFT
    assert weight(ciff.X1_TERMS) == ciff.A1
    assert weight(ciff.X2_TERMS) == Fraction(ciff.A2, 2)
    assert weight(ciff.X3_TERMS) == Fraction(ciff.A3, 256)
    assert weight(ciff.INPUT_TERMS) == ciff.FEEDFORWARD_INPUT
    assert ciff.QUANTIZER_DIRECT * 2 ** ciff.QUANTIZER_SHIFT == ciff.A1 * ciff.FEEDBACK
    lagged = (ciff.A1 + Fraction(ciff.A2, 2) + Fraction(ciff.A3, 256)) * ciff.FEEDBACK
    assert ciff.QUANTIZER_LAGGED * 2 ** ciff.QUANTIZER_SHIFT == lagged
