import numpy as np
import pytest

from furtapstim import blocks
from furtapstim.fit import RecordError
from furtapstim.records import TAP_RESET

STEPS = np.array([2, 6, 14, 26, 40, 54, 64, 70, 70, 64, 54, 40, 26, 14, 6, 2]) * 1e-6


def test_every_tap_rises_and_falls_once_one_edge_a_cycle():
    edges = blocks.edges()
    assert len({cycle for cycle, _, _ in edges}) == len(edges) == 2 * blocks.TAPS
    for tap in range(blocks.TAPS):
        kinds = [rising for _, k, rising in edges if k == tap]
        assert sorted(kinds) == [False, True]
        # a tap that resets high falls first
        assert kinds[0] == (not (TAP_RESET >> tap) & 1)


def test_tap_schedule_starts_at_reset_level():
    assert blocks.tap_pwl(0).startswith("pwl(0 {vdd * 1}")
    assert blocks.tap_pwl(1).startswith("pwl(0 {vdd * 0}")
    assert blocks.tap_pwl(1).count("{vdd") == 1 + 2 * len(blocks.toggles(1)) == 19


def test_unknown_part_fails():
    with pytest.raises(blocks.BlockError):
        blocks.deck("", 1.8, "transient")


def sweep(on, off):
    was_on = np.array([(TAP_RESET >> k) & 1 for k in range(blocks.TAPS)], dtype=bool)
    into_p = [on[was_on].sum()]
    into_n = [off[~was_on].sum()]
    for k in range(blocks.TAPS):
        sign = -1 if was_on[k] else 1
        into_p.append(into_p[0] + sign * on[k])
        into_n.append(into_n[0] - sign * off[k])
    return np.array(into_p), np.array(into_n)


def test_tap_currents_known_answer():
    on = STEPS / 2 * (1 + 0.01 * np.arange(16))
    off = STEPS / 2 * (1 - 0.02 * np.arange(16))
    found_on, found_off = blocks.tap_currents(*sweep(on, off))
    assert np.allclose(found_on, on, rtol=1e-12)
    assert np.allclose(found_off, off, rtol=1e-12)


def test_tap_currents_with_nodes_swapped_fail():
    into_p, into_n = sweep(STEPS / 2, STEPS / 2)
    with pytest.raises(blocks.BlockError):
        blocks.tap_currents(into_n, into_p)


def test_tap_currents_short_sweep_fails():
    into_p, into_n = sweep(STEPS / 2, STEPS / 2)
    with pytest.raises(blocks.BlockError):
        blocks.tap_currents(into_p[:-1], into_n[:-1])


def test_dc_transfer_known_answer():
    into_p, into_n = sweep(STEPS / 2, STEPS / 2 * 1.01)
    output = -2518.0 * (into_p - into_n) + 3e-3
    slope, offset = blocks.dc_transfer(output, into_p, into_n)
    assert slope == pytest.approx(-2518.0, rel=1e-9)
    assert offset == pytest.approx(3e-3, rel=1e-6)


def test_dc_transfer_needs_two_currents():
    with pytest.raises(blocks.BlockError):
        blocks.dc_transfer(np.ones(17), np.ones(17), np.zeros(17))


def test_fit_poles_known_answer_either_order():
    frequency = np.logspace(4, 9, 101)
    for first, second in ((3.05e6, 15.9e6), (15.9e6, 3.05e6)):
        response = 2518 * blocks.two_pole(frequency, first, second)
        low, high, residual = blocks.fit_poles(frequency, response)
        assert low == pytest.approx(3.05e6, rel=5e-3)
        assert high == pytest.approx(15.9e6, rel=5e-3)
        assert residual < 1e-2


def test_fit_poles_bad_records_fail():
    frequency = np.logspace(4, 9, 101)
    response = blocks.two_pole(frequency, 3e6, 16e6)
    with pytest.raises(blocks.BlockError):
        blocks.fit_poles(frequency[:5], response[:5])
    with pytest.raises(blocks.BlockError):
        blocks.fit_poles(frequency, np.where(frequency > 1e6, 0, response))


def synthetic_record(delay_rise, delay_fall, planted_rise, planted_fall):
    """Differential current of the edge schedule, each step late by a delay, with a planted charge after it."""
    time = np.arange(0, blocks.STOP_CYCLES * blocks.PERIOD, 2e-12)
    current = np.zeros_like(time)
    level = np.array([(TAP_RESET >> k) & 1 for k in range(blocks.TAPS)], dtype=float)
    current += ((2 * level - 1) * STEPS / 2).sum()
    for cycle, tap, rising in blocks.all_edges():
        edge = cycle * blocks.PERIOD + blocks.CLOCK_FALL
        delay = delay_rise[tap] if rising else delay_fall[tap]
        step = STEPS[tap] if rising else -STEPS[tap]
        current += step * np.clip((time - edge - delay) / 10e-12 + 0.5, 0, 1)   # 10 ps linear edge
        charge = planted_rise[tap] if rising else planted_fall[tap]
        width = 0.5e-9
        pulse = np.clip(1 - np.abs(time - edge - 1e-9) / width, 0, None)
        current += charge * pulse / width
    return time, current


def test_edge_charges_known_answer():
    delay_rise = np.full(16, 20e-12)
    delay_fall = np.full(16, 35e-12)
    planted_rise = np.zeros(16)
    planted_fall = np.zeros(16)
    planted_rise[3] = 300e-18
    planted_fall[9] = -200e-18
    rise, fall = blocks.edge_charges(*synthetic_record(delay_rise, delay_fall, planted_rise, planted_fall), STEPS)
    # a late rise loses charge, a late fall keeps its current longer
    assert np.allclose(rise, -STEPS * delay_rise + planted_rise, atol=2e-18)
    assert np.allclose(fall, STEPS * delay_fall + planted_fall, atol=2e-18)
    assert rise[3] - (-STEPS[3] * 20e-12) == pytest.approx(300e-18, abs=2e-18)
    assert fall[3] == pytest.approx(STEPS[3] * 35e-12, abs=2e-18)


def test_edge_charges_truncated_record_fails():
    time, current = synthetic_record(np.zeros(16), np.zeros(16), np.zeros(16), np.zeros(16))
    keep = time < (blocks.FIRST_EDGE_CYCLE + 2 * blocks.TAPS - 1) * blocks.PERIOD
    with pytest.raises(blocks.BlockError):
        blocks.edge_charges(time[keep], current[keep], STEPS)
    with pytest.raises(blocks.BlockError):
        blocks.edge_charges(time[::-1], current, STEPS)


def test_operating_points_missing_file_or_column_fails(tmp_path):
    with pytest.raises(RecordError):
        blocks.operating_points(tmp_path / "model_dc.txt")
    path = tmp_path / "model_dc.txt"
    path.write_text("v-sweep vd i(vsp)\n" + "".join(f"{k} 0 1e-4\n" for k in range(17)))
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(path)


def test_pattern_net_charge_known_answer_and_sign():
    delay_rise = np.full(16, 20e-12)
    delay_fall = np.full(16, 35e-12)
    planted = np.linspace(-100e-18, 200e-18, 16)
    time, current = synthetic_record(delay_rise, delay_fall, planted, np.zeros(16))
    expected = (STEPS * (delay_fall - delay_rise) + planted).sum()
    assert blocks.pattern_net_charge(time, current) == pytest.approx(expected, abs=5e-18)
    time, current = synthetic_record(delay_fall, delay_rise, np.zeros(16), planted)
    assert blocks.pattern_net_charge(time, current) == pytest.approx(-(STEPS * (delay_fall - delay_rise)).sum()
                                                                    + planted.sum(), abs=5e-18)


def test_pattern_net_charge_short_record_fails():
    time, current = synthetic_record(np.zeros(16), np.zeros(16), np.zeros(16), np.zeros(16))
    keep = time < blocks.SLOW_WINDOW[0] * blocks.PERIOD
    with pytest.raises(blocks.BlockError):
        blocks.pattern_net_charge(time[keep], current[keep])


def test_shared_falls_split_the_net_by_current():
    rise = -STEPS * 600e-12
    fall = blocks.shared_falls(rise, STEPS, -1e-15)
    assert (rise + fall).sum() == pytest.approx(-1e-15, rel=1e-12)
    assert (rise + fall)[7] / (rise + fall)[0] == pytest.approx(STEPS[7] / STEPS[0])
