import numpy as np
import pytest

from furtapstim import blocks
from furtapstim.fit import RecordError
from furtapstim.records import TAP_RESET

STEPS = np.array([2, 6, 14, 26, 40, 54, 64, 70, 70, 64, 54, 40, 26, 14, 6, 2]) * 1e-6


def test_every_tap_flips_and_flips_back_alone_in_its_cycles():
    edges = blocks.edges()
    assert len({cycle for cycle, _, _ in edges}) == len(edges) == 2 * blocks.TAPS
    assert sorted(tap for _, tap, _ in edges) == sorted(list(range(blocks.TAPS)) * 2)
    for cycle, tap, rising in edges:
        # a tap that resets high falls first
        first = cycle == blocks.flip_cycles(tap)[0]
        assert rising == (first != bool((TAP_RESET >> tap) & 1))
    # the reference cycle holds the reset pattern and precedes every toggle
    assert blocks.REFERENCE_CYCLE < min(cycle for cycle, _, _ in blocks.all_edges())
    # the patterns toggle every tap in the same cycle
    later = [edge for edge in blocks.all_edges() if edge[0] >= blocks.FAST_CYCLES[0]]
    assert len(later) == blocks.TAPS * (len(blocks.FAST_CYCLES) + len(blocks.SLOW_CYCLES))


def test_pattern_windows_hold_as_many_pin_changes_as_toggles():
    # The pin feedthrough of every toggle belongs in the windows' means.
    for first, length in (blocks.FAST_WINDOW, blocks.SLOW_WINDOW):
        start = first * blocks.PERIOD + blocks.CLOCK_FALL - blocks.WINDOW_LEAD
        stop = start + length * blocks.PERIOD
        for tap in range(blocks.TAPS):
            cycles = blocks.toggles(tap)
            switched = [cycle for cycle in cycles if start < cycle * blocks.PERIOD + blocks.CLOCK_FALL < stop]
            pins = [cycle for cycle in cycles if start < cycle * blocks.PERIOD + blocks.TAP_CHANGE < stop]
            assert len(switched) == len(pins) > 0


def test_tap_schedule_starts_at_reset_level():
    assert blocks.tap_pwl(0).startswith("pwl(0 {vdd * 1}")
    assert blocks.tap_pwl(1).startswith("pwl(0 {vdd * 0}")
    assert blocks.tap_pwl(1).count("{vdd") == 1 + 2 * len(blocks.toggles(1)) == 17


def test_decks_connect_the_pulse_bias():
    static = blocks.deck("", 1.8, "static")
    edges = blocks.deck("", 1.8, "edges")
    for text in (static, edges):
        assert "+ settle vbp vbc ibtia ibrz fts_bias" in text
    assert "vibrz ibrz 0 1.2" in static and "fts_drivers" not in static
    assert "xdrivers vdd 0 clk ibrz tap15 " in edges and "vibrz" not in edges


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
CYCLES = int(np.ceil(blocks.STOP_TIME / blocks.PERIOD))


def level(tap, bit):
    return ON[tap] if bit else -OFF[tap]


def bits_by_cycle():
    """Every tap's bit after the falling edge of each cycle of the schedule."""
    bits = np.array([[(TAP_RESET >> k) & 1 for k in range(16)]] * CYCLES)
    for cycle, tap, _ in blocks.all_edges():
        bits[cycle:, tap] ^= 1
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


def synthetic_record(planted, step=2e-12):
    time = np.arange(0, blocks.STOP_TIME, step)
    bits = bits_by_cycle()
    current = np.zeros_like(time)
    ramp = 4e-12
    for k in range(16):
        old = (TAP_RESET >> k) & 1
        points, values = [0.0], [level(k, old)]
        for cycle in range(CYCLES):
            new = bits[cycle, k]
            edge = cycle * blocks.PERIOD + blocks.CLOCK_FALL
            middle = (ON[k] - OFF[k]) / 2
            for at, before, after in ((edge + DELAY[k], level(k, old), middle),
                                      (edge + DELAY[k] + BOTH_ON[k], middle, level(k, new))):
                points += [at - ramp, at + ramp]
                values += [before, after]
            old = new
        current += np.interp(time, points, values)

    # planted charge of each cycle as a triangle 1 ns after its edge
    old = np.array([(TAP_RESET >> k) & 1 for k in range(16)])
    for cycle in range(CYCLES):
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


def measured_charges(time, current):
    reference, flip, back = blocks.charge_differences(time, current, TAP_STEPS)
    transition = blocks.pattern_transition_charge(time, current)
    return blocks.split_charges(reference, flip, back, TAP_STEPS, transition), transition


def test_synthetic_record_carries_realistic_losses():
    truth = expected_charges(realistic_planted(1.5e-15))
    loss = sum(abs(truth[k, 1, 1] - truth[k, 0, 0]) / 2 for k in range(16))
    assert 150e-15 < loss < 250e-15


@pytest.mark.parametrize("transition", [1.5e-15, -1.5e-15])
def test_transition_charge_known_answer_and_sign(transition):
    time, current = synthetic_record(realistic_planted(transition))
    assert blocks.pattern_transition_charge(time, current) == pytest.approx(transition, abs=0.2e-15)


def test_transition_charge_of_delays_alone_is_zero():
    # Delay and both-on make only linear terms, which the two patterns see alike.
    zero = np.zeros(16)
    time, current = synthetic_record(planted_charges(zero, zero, zero, zero))
    assert abs(blocks.pattern_transition_charge(time, current)) < 0.02e-15


def test_charge_differences_known_answer():
    planted = realistic_planted(1.5e-15)
    truth = expected_charges(planted)
    reference, flip, back = blocks.charge_differences(*synthetic_record(planted), TAP_STEPS)
    reset = [(TAP_RESET >> k) & 1 for k in range(16)]
    held = np.array([truth[k, reset[k], reset[k]] for k in range(16)])
    assert reference == pytest.approx(held.sum(), abs=0.05e-15)
    for k, p in enumerate(reset):
        assert flip[k] == pytest.approx(truth[k, p, 1 - p] - truth[k, p, p], abs=0.05e-15)
        assert back[k] == pytest.approx(truth[k, 1 - p, p] - truth[k, p, p], abs=0.05e-15)
    # a large tap's flip carries its loss of both-on and its delay, about 50 fC
    assert abs(flip[7]) > 40e-15


def test_recovered_charges_give_the_model_the_same_cycles():
    # Only the sums over the taps of the reset pattern's charge and of the transition
    # term are measured, so the planted ones are shared by current as the split shares
    # them, and every tap's linear terms are then known.
    planted = realistic_planted(1.5e-15, SHARE)
    truth = expected_charges(planted)
    charges, transition = measured_charges(*synthetic_record(planted))
    assert transition == pytest.approx(1.5e-15, abs=0.2e-15)
    four = np.stack([[charges["charge_00"], charges["charge_01"]], [charges["charge_10"], charges["charge_11"]]])
    four = np.moveaxis(four, 2, 0)
    for name, part in (("c1", lambda q: q[:, 1, 1] + q[:, 1, 0] - q[:, 0, 1] - q[:, 0, 0]),
                       ("c2", lambda q: q[:, 1, 1] + q[:, 0, 1] - q[:, 1, 0] - q[:, 0, 0])):
        assert part(four) == pytest.approx(part(truth), abs=0.1e-15), name
    reset = [(TAP_RESET >> k) & 1 for k in range(16)]
    assert sum(four[k, p, p] for k, p in enumerate(reset)) == pytest.approx(
        sum(truth[k, p, p] for k, p in enumerate(reset)), abs=0.05e-15)


def test_transition_terms_sum_to_the_measured_one():
    rng = np.random.default_rng(5)
    flip = rng.normal(0, 20e-15, 16)
    back = rng.normal(0, 20e-15, 16)
    for transition in (1.37e-15, -0.42e-15):
        charges = blocks.split_charges(3.1e-15, flip, back, TAP_STEPS, transition)
        terms = transition_terms(charges)
        assert terms.sum() == pytest.approx(transition, rel=1e-12, abs=1e-30)
        assert terms == pytest.approx(transition * SHARE, rel=1e-9, abs=1e-30)
        reset_high = np.array([(TAP_RESET >> k) & 1 for k in range(16)], dtype=bool)
        held = np.where(reset_high, charges["charge_11"], charges["charge_00"])
        assert held.sum() == pytest.approx(3.1e-15, rel=1e-12)
        away = np.where(reset_high, charges["charge_10"], charges["charge_01"])
        assert away - held == pytest.approx(flip, rel=1e-9, abs=1e-30)


def test_split_charges_refuse_bad_inputs():
    with pytest.raises(blocks.BlockError):
        blocks.split_charges(0.0, np.zeros(15), np.zeros(16), STEPS, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.split_charges(0.0, np.zeros(16), np.zeros(16), -STEPS, 0.0)


def test_short_or_garbled_edge_record_fails():
    zero = np.zeros(16)
    time, current = synthetic_record(planted_charges(zero, zero, zero, zero), step=10e-12)
    short = time < blocks.SLOW_WINDOW[0] * blocks.PERIOD
    late = time > 2 * blocks.PERIOD
    broken = current.copy()
    broken[1000] = np.nan
    cases = [(time[short], current[short]), (time[late], current[late]), (time[::-1], current),
             (time, current[:-1]), (time[:50], current[:50]), (time, broken)]
    for case in cases:
        with pytest.raises(blocks.BlockError):
            blocks.charge_differences(*case, STEPS)
        with pytest.raises(blocks.BlockError):
            blocks.pattern_transition_charge(*case)
    with pytest.raises(blocks.BlockError):
        blocks.charge_differences(time, current, STEPS[:15])


def test_operating_points_missing_file_or_column_fails(tmp_path):
    with pytest.raises(RecordError):
        blocks.operating_points(tmp_path / "model_dc.txt")
    path = tmp_path / "model_dc.txt"
    path.write_text("v-sweep vd i(vsp)\n" + "".join(f"{k} 0 1e-4\n" for k in range(17)))
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(path)
