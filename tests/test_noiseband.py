"""The band of every in-band noise figure, on a resistor of known noise."""
import math
from pathlib import Path

import pytest

from furtapstim import blocks
from furtapstim.noiseband import BandError, check, lin_sweep, resistor_uv, sweeps, white_uv

ROOT = Path(__file__).resolve().parents[1]
SPEC_LOW, SPEC_HIGH = 1e3, 390e3


def test_white_noise_of_ten_kohm():
    # 4kTR at 300.15 K is 1.6573e-16 V^2/Hz; over 389 kHz that is 8.030 uV.
    assert white_uv(10e3, 1e3, 390e3, 27.0) == pytest.approx(8.0300, rel=1e-4)
    assert white_uv(40e3, 1e3, 390e3, 27.0) == pytest.approx(2 * 8.0300, rel=1e-4)


def test_lin_sweep_ends_on_the_band():
    assert lin_sweep(1e3, 390e3) == "lin 390 1000 390000"
    assert lin_sweep(1e3, 390625.0) == "lin 391 1000 390625"
    with pytest.raises(BandError):
        lin_sweep(390e3, 1e3)


def test_bench_sweeps_cover_the_row_band():
    found = sweeps((ROOT / "benches" / "noise.sp").read_text())
    assert len(found) == 2
    for sweep in found:
        check(sweep, SPEC_LOW, SPEC_HIGH)


def test_model_block_sweep_covers_the_model_band():
    found = sweeps(blocks.deck("* no includes", 1.8, "static"))
    assert len(found) == 1
    check(found[0], blocks.BAND_LOW, blocks.BAND_EDGE)


def test_decade_sweep_that_stops_short_fails():
    # Its last point is 354.8 kHz, so it holds 353.8 kHz of the 389 kHz band.
    with pytest.raises(BandError, match="covers 3.538e"):
        check("dec 20 1k 390k", SPEC_LOW, SPEC_HIGH)


def test_sweep_past_the_band_fails_and_so_does_a_doubled_resistor():
    with pytest.raises(BandError):
        check("lin 400 1k 400k", SPEC_LOW, SPEC_HIGH)
    assert resistor_uv("lin 390 1k 390k", ohms=40e3) == pytest.approx(2 * 8.0300, rel=1e-3)


def test_deck_without_noise_and_bad_sweep_fail(monkeypatch):
    with pytest.raises(BandError, match="no noise analysis"):
        sweeps("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(BandError, match="no total"):
        resistor_uv("lin x 1k 390k")
    assert math.isfinite(resistor_uv("lin 390 1k 390k"))
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(BandError, match="did not run"):
        resistor_uv("lin 390 1k 390k")
