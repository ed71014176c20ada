import re

import numpy as np
import pytest

from furtapstim import blocks
from furtapstim.fit import RecordError
from furtapstim.records import TAP_RESET

STEPS = np.array([2, 6, 14, 26, 40, 54, 64, 70, 70, 64, 54, 40, 26, 14, 6, 2]) * 1e-6


def test_pattern_run_toggles_every_tap_in_the_same_cycles():
    # every pin changes at the same times, whatever its reset level
    times = [re.findall(r"(\S+) \{vdd", blocks.tap_pwl(tap)) for tap in range(blocks.TAPS)]
    assert all(found == times[0] for found in times) and len(times[0]) == 1 + 2 * len(blocks.TOGGLE_CYCLES)
    # fast: four toggles in a row; slow: every other cycle, straight after
    assert blocks.FAST_CYCLES == tuple(range(blocks.FAST_CYCLES[0], blocks.FAST_CYCLES[0] + 4))
    assert blocks.SLOW_CYCLES == (blocks.FAST_CYCLES[-1] + 1, blocks.FAST_CYCLES[-1] + 3)
    assert blocks.FAST_CYCLES[0] >= 2
    # the held runs and the patterns end just after their last window
    for run, windows in blocks.RUN_WINDOWS.items():
        assert blocks.stop_time(run) == pytest.approx(blocks.window_span(windows[-1])[1] + 0.5e-9)


def test_pattern_windows_hold_as_many_pin_changes_as_toggles():
    # The pin feedthrough of every toggle belongs in the windows' means.
    for window in (blocks.FAST_WINDOW, blocks.SLOW_WINDOW):
        start, stop = blocks.window_span(window)
        for tap in range(blocks.TAPS):
            cycles = blocks.TOGGLE_CYCLES
            switched = [cycle for cycle in cycles if start < cycle * blocks.PERIOD + blocks.CLOCK_FALL < stop]
            pins = [cycle for cycle in cycles if start < cycle * blocks.PERIOD + blocks.TAP_CHANGE < stop]
            assert len(switched) == len(pins) > 0
    # the fast window holds one rise and one fall of each tap, the slow one also a cycle at 0 and one at 1
    assert blocks.FAST_WINDOW[1] == 2 and blocks.SLOW_WINDOW[1] == 4


def test_tap_schedule_starts_at_reset_level():
    assert blocks.tap_pwl(0).startswith("pwl(0 {vdd * 1}")
    assert blocks.tap_pwl(1).startswith("pwl(0 {vdd * 0}")
    assert blocks.tap_pwl(1).count("{vdd") == 1 + 2 * len(blocks.TOGGLE_CYCLES) == 13


def test_decks_connect_the_pulse_bias():
    static = blocks.deck("", 1.8, "static")
    edges = blocks.deck("", 1.8, "edges")
    for text in (static, edges):
        assert "+ settle vbp vbc ibtia ibrz fts_bias" in text
    assert "vibrz ibrz 0 1.2" in static and "fts_drivers" not in static
    assert "xdrivers vdd 0 clk ibrz tap15 " in edges and "vibrz" not in edges
    # three runs in the order of their modes, each written to its own record
    runs = [line for line in edges.splitlines() if line.startswith(("alter vmode", "wrdata"))]
    assert runs == ["alter vmode dc = 0", "wrdata model_zeros.txt i(vsp) i(vsn)",
                    "alter vmode dc = 1", "wrdata model_ones.txt i(vsp) i(vsn)",
                    "alter vmode dc = 2", "wrdata model_patterns.txt i(vsp) i(vsn)"]
    assert "btap7 tsrc7 0 v = v(mode) < 0.5 ? 0 : v(mode) < 1.5 ? {vdd} : v(pat7)" in edges
    # the static sweep ends with every tap at 0 and then at 1
    assert f"dc vselect 0 {blocks.ALL_ONES} 1" in static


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
    into_p += [0.0, on.sum()]       # every tap at 0, every tap at 1
    into_n += [off.sum(), 0.0]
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


def test_held_currents_known_answer():
    on = STEPS / 2 * (1 + 0.01 * np.arange(16))
    off = STEPS / 2 * (1 - 0.02 * np.arange(16))
    zeros, ones = blocks.held_currents(*sweep(on, off), on + off)
    assert zeros == pytest.approx(-off.sum(), rel=1e-12)
    assert ones == pytest.approx(on.sum(), rel=1e-12)


def test_held_currents_that_do_not_add_fail():
    into_p, into_n = sweep(STEPS / 2, STEPS / 2)
    for point in (blocks.ALL_ZEROS, blocks.ALL_ONES):
        bad = into_p.copy()
        bad[point] += 0.02 * STEPS.sum()
        with pytest.raises(blocks.BlockError):
            blocks.held_currents(bad, into_n, STEPS)
    # nodes swapped: the held levels change sign
    with pytest.raises(blocks.BlockError):
        blocks.held_currents(into_n, into_p, STEPS)
    with pytest.raises(blocks.BlockError):
        blocks.held_currents(into_p[:-1], into_n[:-1], STEPS)


def test_dc_transfer_known_answer():
    into_p, into_n = sweep(STEPS / 2, STEPS / 2 * 1.01)
    output = -2518.0 * (into_p - into_n) + 3e-3
    slope, offset = blocks.dc_transfer(output, into_p, into_n)
    assert slope == pytest.approx(-2518.0, rel=1e-9)
    assert offset == pytest.approx(3e-3, rel=1e-6)


def test_dc_transfer_needs_two_currents():
    with pytest.raises(blocks.BlockError):
        blocks.dc_transfer(np.ones(19), np.ones(19), np.zeros(19))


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


# SYNTHETIC EDGE RECORDS
# Each tap's differential current is +on at 1 and -off at 0. At every falling clock
# edge it holds its old level for a gate delay, is near zero while both switches
# conduct, and then takes its new level. Q(a, b) against a step at the edge is then
# the loss of both-on, old level times the delay, and a planted pulse.
# Every edge lies on the record's 2 ps grid, so the trapezoids are exact.
ON = STEPS / 2 * (1 + 0.01 * np.arange(16))
OFF = STEPS / 2 * (1 - 0.015 * np.arange(16))
TAP_STEPS = ON + OFF
DELAY = 560e-12 + 2e-12 * np.arange(16)
BOTH_ON = 0.8e-9 - 6e-12 * np.arange(16)    # pulse and gate rise: about 210 fC of loss in all
SHARE = TAP_STEPS / TAP_STEPS.sum()
LEVELS = {"zeros": -OFF.sum(), "ones": ON.sum()}


def level(tap, bit):
    return ON[tap] if bit else -OFF[tap]


def bits_by_cycle(run, cycles):
    """Every tap's bit after the falling edge of each cycle of one run."""
    if run in blocks.HELD_RUNS:
        return np.full((cycles, 16), int(run == "ones"))
    bits = np.array([[(TAP_RESET >> k) & 1 for k in range(16)]] * cycles)
    for k in range(16):
        for cycle in blocks.TOGGLE_CYCLES:
            bits[cycle:, k] ^= 1
    return bits


def planted_charges(c0, c1, c2, c3):
    """Q_k(a, b) = c0 + c1 a' + c2 b' + c3 a'b' as a (16, 2, 2) array."""
    sign = np.array([-1.0, 1.0])
    return (c0[:, None, None] + c1[:, None, None] * sign[None, :, None] + c2[:, None, None] * sign[None, None, :]
            + c3[:, None, None] * sign[None, :, None] * sign[None, None, :])


def expected_charges(planted):
    """Planted charges plus those of the delay and both-on."""
    total = planted.copy()
    for k in range(16):
        for a in (0, 1):
            for b in (0, 1):
                total[k, a, b] += level(k, a) * DELAY[k] + (ON[k] - OFF[k]) / 2 * BOTH_ON[k] \
                    - level(k, b) * (DELAY[k] + BOTH_ON[k])
    return total


def synthetic_record(run, planted, step=2e-12, tail=0.0):
    """One run's record. tail adds to every change of a tap's level a settling of that
    fraction of the change with a 2 ns time constant."""
    stop = blocks.stop_time(run)
    time = np.arange(0, stop, step)
    cycles = int(np.ceil(stop / blocks.PERIOD))
    bits = bits_by_cycle(run, cycles)
    first = bits[0]
    current = np.zeros_like(time)
    ramp = 4e-12
    for k in range(16):
        old = first[k]
        points, values = [0.0], [level(k, old)]
        for cycle in range(cycles):
            new = bits[cycle, k]
            edge = cycle * blocks.PERIOD + blocks.CLOCK_FALL
            middle = (ON[k] - OFF[k]) / 2
            for at, before, after in ((edge + DELAY[k], level(k, old), middle),
                                      (edge + DELAY[k] + BOTH_ON[k], middle, level(k, new))):
                points += [at - ramp, at + ramp]
                values += [before, after]
            if tail and new != old:
                late = time > edge + 1e-9
                current[late] -= tail * (level(k, new) - level(k, old)) * np.exp(-(time[late] - edge - 1e-9) / 2e-9)
            old = new
        current += np.interp(time, points, values)

    # planted charge of each cycle as a triangle 1 ns after its edge
    old = first
    for cycle in range(cycles):
        new = bits[cycle]
        charge = planted[np.arange(16), old, new].sum()
        edge = cycle * blocks.PERIOD + blocks.CLOCK_FALL
        current += charge * np.clip(1 - np.abs(time - edge - 1e-9) / 0.5e-9, 0, None) / 0.5e-9
        old = new
    return time, current


def realistic_planted(transition, spread=1 + 0.5 * np.sin(3 * np.arange(16))):
    """Linear terms of a few femtocoulombs and transition terms, unequal from tap to tap, that sum to transition."""
    c0 = 0.3e-15 * np.cos(np.arange(16))
    c1 = 2e-15 * SHARE * 16 * (1 + 0.2 * np.sin(np.arange(16)))
    c2 = -1e-15 * SHARE * 16
    c3 = -transition / 2 * spread / spread.sum()
    return planted_charges(c0, c1, c2, c3)


def transition_terms(charges):
    return (charges["charge_01"] + charges["charge_10"] - charges["charge_00"] - charges["charge_11"]) / 2


def measured_charges(planted, tail=0.0):
    held = [blocks.held_charge(*synthetic_record(run, planted, tail=tail), run, LEVELS[run])
            for run in blocks.HELD_RUNS]
    transition = blocks.pattern_transition_charge(*synthetic_record("patterns", planted, tail=tail))
    return blocks.split_charges(*held, transition, TAP_STEPS), transition


def test_synthetic_record_carries_realistic_losses():
    truth = expected_charges(realistic_planted(1.5e-15))
    loss = sum(abs(truth[k, 1, 1] - truth[k, 0, 0]) / 2 for k in range(16))
    assert 150e-15 < loss < 250e-15


@pytest.mark.parametrize("transition", [1.5e-15, -1.5e-15])
def test_transition_charge_known_answer_and_sign(transition):
    time, current = synthetic_record("patterns", realistic_planted(transition))
    assert blocks.pattern_transition_charge(time, current) == pytest.approx(transition, abs=0.2e-15)


def test_transition_charge_of_delays_alone_is_zero():
    # Delay and both-on make only linear terms, which the two patterns see alike.
    zero = np.zeros(16)
    time, current = synthetic_record("patterns", planted_charges(zero, zero, zero, zero))
    assert abs(blocks.pattern_transition_charge(time, current)) < 0.02e-15


def test_held_charges_known_answer():
    planted = realistic_planted(1.5e-15)
    truth = expected_charges(planted)
    for run, bit in (("zeros", 0), ("ones", 1)):
        time, current = synthetic_record(run, planted)
        found = blocks.held_charge(time, current, run, LEVELS[run])
        assert found == pytest.approx(truth[:, bit, bit].sum(), abs=0.05e-15), run
    # the loss of both-on: the held 0 gains and the held 1 loses about 100 fC each
    assert truth[:, 0, 0].sum() > 80e-15 and truth[:, 1, 1].sum() < -80e-15


def test_held_charge_against_the_other_level_is_far_off():
    planted = realistic_planted(1.5e-15)
    truth = expected_charges(planted)
    time, current = synthetic_record("zeros", planted)
    swapped = blocks.held_charge(time, current, "zeros", LEVELS["ones"])
    assert abs(swapped - truth[:, 0, 0].sum()) > 1e-12
    with pytest.raises(blocks.BlockError):
        blocks.held_charge(time, current, "patterns", LEVELS["zeros"])


@pytest.mark.parametrize("tail", [0.0, 0.01])
def test_recovered_charges_give_the_model_the_same_sums(tail):
    # The held runs, the patterns and the model see only sums over the taps, and the
    # tail of each change settles within the lead cycles, so a 1% tail of every
    # change moves no sum.
    planted = realistic_planted(1.5e-15)
    truth = expected_charges(planted)
    charges, transition = measured_charges(planted, tail)
    assert transition == pytest.approx(1.5e-15, abs=0.2e-15)
    assert charges["charge_00"].sum() == pytest.approx(truth[:, 0, 0].sum(), abs=0.1e-15)
    assert charges["charge_11"].sum() == pytest.approx(truth[:, 1, 1].sum(), abs=0.1e-15)
    toggled = charges["charge_01"].sum() + charges["charge_10"].sum()
    assert toggled == pytest.approx(truth[:, 0, 1].sum() + truth[:, 1, 0].sum(), abs=0.3e-15)
    # per tap, each charge is its share of the sum
    for name in ("charge_00", "charge_01", "charge_10", "charge_11"):
        assert charges[name] == pytest.approx(charges[name].sum() * SHARE, rel=1e-9)


def test_transition_terms_sum_to_the_measured_one():
    for transition in (1.37e-15, -0.42e-15):
        charges = blocks.split_charges(96e-15, -101e-15, transition, TAP_STEPS)
        terms = transition_terms(charges)
        assert terms.sum() == pytest.approx(transition, rel=1e-9, abs=1e-30)
        assert terms == pytest.approx(transition * SHARE, rel=1e-9, abs=1e-30)
        assert charges["charge_00"].sum() == pytest.approx(96e-15, rel=1e-12)
        assert charges["charge_11"].sum() == pytest.approx(-101e-15, rel=1e-12)
        assert np.array_equal(charges["charge_01"], charges["charge_10"])


def test_split_charges_refuse_bad_inputs():
    with pytest.raises(blocks.BlockError):
        blocks.split_charges(0.0, 0.0, 0.0, STEPS[:15])
    with pytest.raises(blocks.BlockError):
        blocks.split_charges(0.0, 0.0, 0.0, -STEPS)
    with pytest.raises(blocks.BlockError):
        blocks.split_charges(float("nan"), 0.0, 0.0, STEPS)


def test_short_or_garbled_edge_record_fails():
    zero = np.zeros(16)
    planted = planted_charges(zero, zero, zero, zero)
    for run in ("zeros", "ones", "patterns"):
        time, current = synthetic_record(run, planted, step=10e-12)
        first = min(blocks.window_span(window)[0] for window in blocks.RUN_WINDOWS[run])
        last = max(blocks.window_span(window)[1] for window in blocks.RUN_WINDOWS[run])
        short = time < last - blocks.PERIOD
        late = time > first + 1e-9
        broken = current.copy()
        broken[1000] = np.nan
        cases = [(time[short], current[short]), (time[late], current[late]), (time[::-1], current),
                 (time, current[:-1]), (time[:50], current[:50]), (time, broken)]
        for case in cases:
            with pytest.raises(blocks.BlockError):
                if run == "patterns":
                    blocks.pattern_transition_charge(*case)
                else:
                    blocks.held_charge(*case, run, LEVELS[run])
    with pytest.raises(blocks.BlockError):
        blocks.edge_record(time, current, "edges")


def test_operating_points_missing_file_or_column_fails(tmp_path):
    with pytest.raises(RecordError):
        blocks.operating_points(tmp_path / "model_dc.txt")
    path = tmp_path / "model_dc.txt"
    path.write_text("v-sweep vd i(vsp)\n" + "".join(f"{k} 0 1e-4\n" for k in range(19)))
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(path)
    # a sweep without the two held points
    path.write_text("v-sweep vd i(vsp) i(vsn)\n" + "".join(f"{k} 0 1e-4 1e-4\n" for k in range(17)))
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(path)
