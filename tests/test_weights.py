import math

import numpy as np
import pytest

from furtapstim.weights import WEIGHTS, response, stopband_db


def test_single_tap_is_flat():
    assert stopband_db([5]) == pytest.approx(0.0, abs=1e-9)
    assert response([5], [0.0, 0.3, 0.5]) == pytest.approx([1.0, 1.0, 1.0])


def test_two_taps_null_at_half_clock():
    assert response([1, 1], 0.5) == pytest.approx(0.0, abs=1e-12)
    assert response([1, 1], 0.25) == pytest.approx(math.cos(math.pi / 4))


def test_worst_point_found_at_either_end():
    # [1, 1] is worst at the edge, [1, 0, 1] at half the clock
    edge_db = -20 * math.log10(math.cos(0.2 * math.pi))
    assert stopband_db([1, 1]) == pytest.approx(edge_db, abs=1e-6)
    assert stopband_db([1, 0, 1]) == pytest.approx(0.0, abs=1e-6)


def test_higher_edge_gives_more_attenuation():
    assert stopband_db([1, 1], 0.3) > stopband_db([1, 1], 0.2)


def test_chosen_weights():
    assert len(WEIGHTS) == 16
    assert all(isinstance(w, int) and w > 0 for w in WEIGHTS)
    assert WEIGHTS == WEIGHTS[::-1]
    assert 256 <= sum(WEIGHTS) <= 384
    assert response(WEIGHTS, 0.0) == pytest.approx(1.0)


def test_chosen_stopband():
    attenuation = stopband_db(WEIGHTS)
    assert attenuation >= 43
    assert attenuation == pytest.approx(48.39, abs=0.05)


def test_asymmetric_weights_change_the_answer():
    skewed = list(WEIGHTS)
    skewed[0], skewed[1] = skewed[1], skewed[0]
    assert stopband_db(skewed) < stopband_db(WEIGHTS) - 3


@pytest.mark.parametrize("weights", [[], [1, -1], [0, 0, 0], [1, np.nan], [[1, 2], [3, 4]]])
def test_bad_weights_raise(weights):
    with pytest.raises(ValueError):
        stopband_db(weights)


@pytest.mark.parametrize("edge", [0.0, 0.5, -0.1, 0.7])
def test_bad_edge_raises(edge):
    with pytest.raises(ValueError):
        stopband_db(WEIGHTS, edge)
