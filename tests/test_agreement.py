import numpy as np
import pytest

from furtapstim.agreement import mean_difference_pct, tap_words
from furtapstim.fit import RecordError


def test_tap_words_newest_bit_is_tap_zero():
    stream = np.array([0] * 15 + [1, 0, 0])
    words = tap_words(stream)
    assert list(words) == [1, 2, 4]


def test_tap_words_reject_bad_streams():
    with pytest.raises(RecordError):
        tap_words(np.ones(10, dtype=int))
    with pytest.raises(RecordError):
        tap_words(np.array([0] * 15 + [2]))


def ramp(cycles):
    return -0.5 + 1e-3 * np.arange(cycles)


def test_mean_difference_known_answer_in_both_orders():
    model = ramp(300)
    samples = np.concatenate([[0.0], model[:-1]]) + 5e-3   # one cycle later, 5 mV higher
    difference, transistor, modelled = mean_difference_pct(samples, model, 60, 200)
    assert difference == pytest.approx(0.5, abs=1e-9)
    assert transistor - modelled == pytest.approx(5e-3, abs=1e-12)
    lower, transistor, modelled = mean_difference_pct(samples - 10e-3, model, 60, 200)
    assert lower == pytest.approx(0.5, abs=1e-9)
    assert transistor - modelled == pytest.approx(-5e-3, abs=1e-12)


def test_mean_difference_catches_a_factor_of_two():
    model = ramp(300)
    samples = np.concatenate([[0.0], model[:-1]])
    difference, _, _ = mean_difference_pct(2 * samples, model, 60, 200)
    assert difference > 30


def test_mean_difference_short_or_bad_records_fail():
    with pytest.raises(RecordError):
        mean_difference_pct(ramp(100), ramp(300), 60, 200)
    with pytest.raises(RecordError):
        mean_difference_pct(ramp(300), ramp(300), 0, 200)
    bad = ramp(300)
    bad[100] = np.nan
    with pytest.raises(RecordError):
        mean_difference_pct(bad, ramp(300), 60, 200)
