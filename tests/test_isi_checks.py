import importlib.util
from pathlib import Path

import numpy as np
import pytest

from furtapstim.fit import RecordError, half_scale_error_pct, isi_diff_pct, mean_difference_uv
from furtapstim.weights import WEIGHTS

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("isi_bench", ROOT / "benches" / "isi.py")
isi = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(isi)

CLOCK = 10e-9
FULL_SCALE = 0.686          # I_tot * R_f at the middle trim code
TAU = 6.0 * CLOCK           # output pole of the whole DAC
PULSE = 2e-9                # width of the current pulse that carries an edge's charge


def pattern_output(pattern, full_scale=FULL_SCALE, rise=0.0, fall=0.0, start=0.0, tau=TAU):
    """Ideal DAC output for a pattern shifted into the tap register after reset, on an uneven time grid.

    The register holds 0x5555 for the first two cycles, then takes one pattern bit a cycle
    (first character first). The switches move on each falling clock edge, where every tap
    that changes adds rise (volt-cycles) for each rising and takes fall for each falling
    edge, scaled by its share of the units. The output is one pole of time constant tau.
    """
    weights = np.asarray(WEIGHTS, dtype=float) / sum(WEIGHTS)
    register = np.array([(0x5555 >> k) & 1 for k in range(len(weights))])
    stop = isi.STOP + CLOCK

    def level(taps):
        return full_scale * float(np.dot(weights, 2 * taps - 1))

    steps = [(0.0, level(register))]
    cycle = 0
    while 2.5e-9 + (cycle + 0.5) * CLOCK + PULSE < stop:
        if cycle >= 2:
            bit = int(pattern[(cycle - 2) % len(pattern)])
            shifted = np.concatenate([[bit], register[:-1]])
            changed = shifted != register
            charge = np.sum(weights * changed * np.where(shifted > register, rise, -fall)) * CLOCK
            register = shifted
            switch = 2.5e-9 + (cycle + 0.5) * CLOCK
            steps.append((switch, level(register) + charge / PULSE))
            steps.append((switch + PULSE, level(register)))
        cycle += 1

    times, values, state = [], [], start
    bounds = [time for time, _ in steps[1:]] + [stop]
    for (begin, drive), end in zip(steps, bounds):
        local = begin + (end - begin) * np.array([0.0, 0.002, 0.01, 0.04, 0.12, 0.3, 0.55, 0.8])
        times.append(local)
        values.append(drive + (state - drive) * np.exp(-(local - begin) / tau))
        state = drive + (state - drive) * np.exp(-(end - begin) / tau)
    return np.concatenate(times), np.concatenate(values)


def mean_of(pattern, **settings):
    return isi.window_mean(*pattern_output(pattern, **settings))


# WINDOW OF THE BENCH

def test_window_is_whole_patterns_from_a_rising_edge():
    assert isi.PATTERN == pytest.approx(4 * CLOCK)
    assert (isi.START - 2.5e-9) / CLOCK == pytest.approx(round((isi.START - 2.5e-9) / CLOCK))
    assert isi.STOP >= isi.START + isi.PERIODS * isi.PATTERN


def test_record_that_ends_inside_the_window_fails():
    times, values = pattern_output("0101")
    inside = times < isi.START + 0.5 * isi.PATTERN
    with pytest.raises(RecordError, match="outside"):
        isi.window_mean(times[inside], values[inside])


# NULL: 0101 AGAINST ITSELF SHIFTED ONE CYCLE

def test_null_pattern_reads_under_10_uv():
    null = mean_difference_uv(mean_of("1010", rise=5e-4, fall=1e-4), mean_of("0101", rise=5e-4, fall=1e-4))
    assert null < 10


def test_null_reads_high_in_a_window_that_opens_during_the_register_fill():
    early = {"START": 8 * CLOCK + 2.5e-9}
    original = {name: getattr(isi, name) for name in early}
    try:
        for name, value in early.items():
            setattr(isi, name, value)
        null = mean_difference_uv(mean_of("1010"), mean_of("0101"))
    finally:
        for name, value in original.items():
            setattr(isi, name, value)
    assert null > 10


# HALF SCALE: 0111 AGAINST 0101

def test_pattern_0111_reads_half_of_full_scale():
    three, alternate = mean_of("0111", rise=1e-6, fall=1e-6), mean_of("0101", rise=1e-6, fall=1e-6)
    assert three - alternate == pytest.approx(0.5 * FULL_SCALE, rel=1e-4)
    assert half_scale_error_pct(three, alternate, FULL_SCALE) < 0.1


def test_half_scale_catches_a_swapped_output_or_a_factor_of_two():
    three, alternate = mean_of("0111"), mean_of("0101")
    assert half_scale_error_pct(-three, -alternate, FULL_SCALE) == pytest.approx(200, abs=0.1)
    assert half_scale_error_pct(mean_of("0111", full_scale=2 * FULL_SCALE), alternate, FULL_SCALE) == pytest.approx(100, abs=0.1)
    assert half_scale_error_pct(three, alternate, 2 * FULL_SCALE) == pytest.approx(50, abs=0.1)


def test_half_scale_without_a_full_scale_fails():
    with pytest.raises(RecordError, match="positive"):
        half_scale_error_pct(0.343, 0.0, 0.0)


# ISI FIGURE: 0101 AGAINST 0011

def test_planted_edge_charge_reads_back():
    # 0101 has one more rise and fall than 0011 in every four cycles: (rise - fall) / 4 of difference.
    alternate, paired = mean_of("0101", rise=5e-4, fall=1e-4), mean_of("0011", rise=5e-4, fall=1e-4)
    assert alternate - paired == pytest.approx(1e-4, rel=0.05)
    assert isi_diff_pct(alternate, paired) == pytest.approx(0.01, rel=0.05)
    assert isi_diff_pct(paired, alternate) == pytest.approx(0.01, rel=0.05)


def test_equal_edge_charges_leave_under_10_uv():
    assert isi_diff_pct(mean_of("0101", rise=3e-4, fall=3e-4), mean_of("0011", rise=3e-4, fall=3e-4)) < 0.001


# RELTOL: THE SAME PATTERN AT TWO TOLERANCES

def test_mean_difference_is_a_magnitude_in_microvolts():
    alternate = mean_of("0101")
    assert mean_difference_uv(alternate + 12e-6, alternate) == pytest.approx(12, abs=1e-6)
    assert mean_difference_uv(alternate, alternate + 12e-6) == pytest.approx(12, abs=1e-6)


def test_missing_mean_fails():
    with pytest.raises(RecordError, match="not a number"):
        mean_difference_uv(float("nan"), 0.0)
    with pytest.raises(RecordError, match="not a number"):
        mean_difference_uv(0.0, None)
