import importlib.util
import math
from pathlib import Path

import pytest

from furtapstim.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)


def test_bus_below_final_reads_as_current():
    # 2 mV short on a 30 mV per ln I slope is 6.67% of the current
    assert startup.settling_error_pct(0.655, 0.657, 0.030) == pytest.approx(6.6667, rel=1e-4)


def test_pmos_slope_is_negative_and_still_reads_positive():
    # the TIA's PMOS gate falls as its current rises, so its slope is negative
    assert startup.settling_error_pct(1.272, 1.270, -0.020) == pytest.approx(10.0, rel=1e-6)


def test_overshoot_and_undershoot_read_alike():
    above = startup.settling_error_pct(0.659, 0.657, 0.030)
    below = startup.settling_error_pct(0.655, 0.657, 0.030)
    assert above == pytest.approx(below)
    assert startup.settling_error_pct(0.657, 0.657, 0.030) == 0.0


def test_unequal_slopes_scale_inversely():
    steep = startup.settling_error_pct(0.655, 0.657, 0.060)
    shallow = startup.settling_error_pct(0.655, 0.657, 0.030)
    assert shallow == pytest.approx(2 * steep)


@pytest.mark.parametrize("level, final, slope", [
    (math.nan, 0.657, 0.03),
    (0.655, None, 0.03),
    (0.655, 0.657, "0.03"),
    (0.655, 0.657, math.inf),
    (0.655, 0.657, 0.0),
    (0.655, 0.657, 1e-6),
])
def test_garbled_input_fails(level, final, slope):
    with pytest.raises(BenchError):
        startup.settling_error_pct(level, final, slope)


def test_bias_is_judged_after_the_late_iref():
    sources, arrival = startup.STARTS["late_inputs"]
    assert arrival == startup.LATE_IREF
    assert f"{startup.LATE_IREF - 0.1:g}u 0 {startup.LATE_IREF:g}u 10u" in sources
    assert startup.LATE_IREF + startup.BIAS_SETTLED < arrival + 2.0
