"""Block simulations that give fts_dac_model its parameters at one corner and seed."""
import numpy as np

from furtapstim.bench import echoed, run
from furtapstim.records import TAP_RESET, read_wrdata
from furtapstim.trimlines import code_sources, pin_lines

TAPS = 16
PERIOD = 10e-9
TRIM_CODE = 31
CLOCK_FALL = 7.55e-9         # both-on pulse from the falling clock edge, mid-edge
# The tap pins change in the middle of the clock's high phase, while the driver
# latches are shut, and after their cycle's window opens. Just after the rising edge,
# as from the logic, they would race the clock buffer at slow and pass through the
# still transparent latches.
TAP_CHANGE = 5.5e-9
WINDOW_LEAD = 2.5e-9         # charge window opens this long before the falling clock edge
REFERENCE_CYCLE = 0
FIRST_FLIP_CYCLE = REFERENCE_CYCLE + 1
# Then every tap toggles at once: each cycle (pattern 0101) and every other cycle
# (pattern 0011). The fast pattern's mean is taken over its last period, after one
# that lets it settle. The slow one needs no lead, since the taps are toggling already.
FAST_CYCLES = tuple(range(FIRST_FLIP_CYCLE + 2 * TAPS, FIRST_FLIP_CYCLE + 2 * TAPS + 4))
SLOW_CYCLES = (FAST_CYCLES[-1] + 1, FAST_CYCLES[-1] + 3)
FAST_WINDOW = (FAST_CYCLES[-2], 2)      # first cycle and length
SLOW_WINDOW = (SLOW_CYCLES[0], 4)
# The run ends just after the last window.
STOP_TIME = (SLOW_WINDOW[0] + SLOW_WINDOW[1]) * PERIOD + CLOCK_FALL - WINDOW_LEAD + 0.5e-9
BAND_LOW = 1e3
BAND_EDGE = 390625.0
# The closed loop has a complex pair near 25 MHz that two real poles cannot
# follow, so the fit stops at 10 MHz, where the RC pole and the pair's delay show.
AC_FIT_TOP = 10e6
# The tap pins change while the latches are shut, so their edges need no kit buffer.
TAP_DRIVE_OHMS = 50


class BlockError(RuntimeError):
    pass


# EDGE SCHEDULE
# Every tap passes through both-on at every falling clock edge, so each window holds
# a charge of all 16 taps. The reference cycle holds the reset pattern. Then tap k
# flips alone at cycle 1 + 2k and flips back in the next cycle, and each of those
# windows less the reference gives one charge difference of that tap to about 1 fC.
# The transition term is about a femtocoulomb, so its sum over the taps is
# taken from two patterns of equal density that differ only in their rate of toggles.


def flip_cycles(tap):
    return FIRST_FLIP_CYCLE + 2 * tap, FIRST_FLIP_CYCLE + 2 * tap + 1


def toggles(tap):
    return flip_cycles(tap) + FAST_CYCLES + SLOW_CYCLES


def all_edges():
    """(cycle, tap, rising) for every toggle of the transient, in time order."""
    found = []
    for tap in range(TAPS):
        level = (TAP_RESET >> tap) & 1
        for cycle in toggles(tap):
            found.append((cycle, tap, level == 0))
            level ^= 1
    return sorted(found)


def edges():
    """The toggles that have a window of their own, one in each cycle: every tap's flip and flip back."""
    return [edge for edge in all_edges() if edge[0] < FAST_CYCLES[0]]


def tap_pwl(tap):
    """Edge schedule of one tap pin, from its reset level."""
    level = (TAP_RESET >> tap) & 1
    points = [f"0 {{vdd * {level}}}"]
    for cycle in toggles(tap):
        start = cycle * PERIOD + TAP_CHANGE
        points.append(f"{start:.5g} {{vdd * {level}}}")
        level ^= 1
        points.append(f"{start + 100e-12:.5g} {{vdd * {level}}}")
    return "pwl(" + " ".join(points) + ")"


# DECK


def deck(includes, vdd, part):
    """The static run (operating points, closed-loop AC, .noise) or the edge transient.

    They are two runs because .noise needs the default sparse solver, and the
    transient runs in half the time with KLU. Both list bias, array and TIA first
    and in the same order, so a seed draws the same mismatch for them in both.
    """
    if part not in ("static", "edges"):
        raise BlockError(f"unknown part {part!r}")
    dps = " ".join(f"dp{k}" for k in range(TAPS - 1, -1, -1))
    dns = " ".join(f"dn{k}" for k in range(TAPS - 1, -1, -1))
    common = f"""model: {part} block simulations for fts_dac_model
{includes}
{".option klu" if part == "edges" else ""}

* SUPPLIES, REFERENCE AND COMMON MODE
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vcm vcmin 0 0.9
rcm vcmin vcm 1k

* TRIM AND SETTLE
.param tcode = {TRIM_CODE}
{code_sources()}
rsettle 0 settle 1k

* BLOCKS AS IN FTS_DAC, WITH AN AMMETER ON EACH SUMMING NODE
xbias vdd 0 iref
{pin_lines()}
+ settle vbp vbc ibtia ibrz fts_bias
xarray vdd vbp vbc {dps} {dns} asump asumn fts_array
vsp asump sump 0
vsn asumn sumn 0
xtia vdd 0 sump sumn vcm ibtia outp outn fts_tia
cw_vbp vbp 0 30f
cw_vbc vbc 0 30f
cw_sump sump 0 40f
cw_sumn sumn 0 40f
cw_ibtia ibtia 0 20f
cw_ibrz ibrz 0 20f
cloadp outp 0 10p
cloadn outn 0 10p
"""
    return common + (_static(vdd) if part == "static" else _edges(dps, dns)) + "\n.end\n"


def _static(vdd):
    # Tap k steers to sump while dp is low. The drivers are left out: their latches
    # regenerate at every flip, and each point then needed gmin stepping.
    gates = []
    for k in range(TAPS):
        reset = (TAP_RESET >> k) & 1
        on = f"abs(v(select) - {k + 1}) < 0.5 ? {1 - reset} : {reset}"
        gates += [f"bdp{k} gp{k} 0 v = ({on}) ? 0 : {vdd:g}", f"rdp{k} gp{k} dp{k} 1k",
                  f"bdn{k} gn{k} 0 v = ({on}) ? {vdd:g} : 0", f"rdn{k} gn{k} dn{k} 1k"]
    return f"""
* SWITCH GATES
* Point 0 of the sweep holds the reset pattern and point k + 1 flips tap k alone.
vselect select 0 0
{chr(10).join(gates)}

* PULSE BIAS
* The drivers' pulse timer is left out with them, so its bias current goes to a source.
vibrz ibrz 0 1.2

* DIFFERENTIAL TEST CURRENT FOR AC AND NOISE
iacp 0 sump dc 0 ac 0.5
iacn sumn 0 dc 0 ac 0.5

.control
* TAP CURRENTS AND DC TRANSFER
option reltol=1e-6
dc vselect 0 {TAPS} 1
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt vd i(vsp) i(vsn)
option reltol=1e-3

* CLOSED-LOOP TRANSIMPEDANCE
op
ac dec 20 10k 100meg
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata model_ac.txt zr zi

* IN-BAND OUTPUT NOISE, BALANCED TAPS
* The integrated plot is the current one after the analysis.
noise v(outp, outn) iacp dec 20 {BAND_LOW:g} {BAND_EDGE:g} 1
echo "block_noise_inband = $&onoise_total"
.endc"""


def _edges(dps, dns):
    names = " ".join(f"tap{k}" for k in range(TAPS - 1, -1, -1))
    taps = []
    for k in range(TAPS):
        taps += [f"vtap{k} tsrc{k} 0 {tap_pwl(k)}",
                 f"rtsrc{k} tsrc{k} tap{k} {TAP_DRIVE_OHMS}",
                 f"cwtap{k} tap{k} 0 10f"]
    return f"""
* DRIVERS, CLOCK AND TAP PINS
xdrivers vdd 0 clk ibrz {names} {dps} {dns} fts_drivers
vclk clksrc 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
cwclk clk 0 30f
{chr(10).join(taps)}

.control
save i(vsp) i(vsn)
* Against a run at reltol 1e-5 with a 0.1 ns step limit, the 1 ns limit holds the
* transition term within 0.04 fC and every charge difference within 0.6 fC.
tran 0.2n {STOP_TIME:.5g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_edges.txt i(vsp) i(vsn)
.endc"""


# OPERATING POINTS


def operating_points(path):
    """Differential output and the current into each summing node at the 17 points of the DC sweep."""
    table = read_wrdata(path)
    try:
        columns = [np.asarray(table[name], dtype=float) for name in ("vd", "i(vsp)", "i(vsn)")]
    except KeyError as error:
        raise BlockError(f"{path}: no column {error}") from None
    if any(column.shape != (TAPS + 1,) for column in columns):
        raise BlockError(f"{path}: {columns[0].size} sweep points, {TAPS + 1} expected")
    return columns


def tap_currents(into_p, into_n):
    """tap_on and tap_off of every tap, from the reset pattern (point 0) and its single flips.

    Flipping tap k moves its current from one summing node to the other.
    """
    into_p, into_n = np.asarray(into_p, dtype=float), np.asarray(into_n, dtype=float)
    if into_p.shape != (TAPS + 1,) or into_n.shape != (TAPS + 1,):
        raise BlockError(f"tap currents need {TAPS + 1} points on each node")
    moved_p = into_p[1:] - into_p[0]
    moved_n = into_n[1:] - into_n[0]
    was_on = np.array([(TAP_RESET >> k) & 1 for k in range(TAPS)], dtype=bool)
    on = np.where(was_on, -moved_p, moved_p)
    off = np.where(was_on, moved_n, -moved_n)
    if np.any(on <= 0) or np.any(off <= 0):
        raise BlockError(f"a tap current is not positive: on {on}, off {off}")
    return on, off


def dc_transfer(output, into_p, into_n):
    """Transresistance and offset: a straight line through the differential output of every point."""
    current = np.asarray(into_p, dtype=float) - np.asarray(into_n, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.shape != output.shape or np.ptp(current) <= 0:
        raise BlockError("the operating points need outputs for at least two differential currents")
    slope, intercept = np.polyfit(current, output, 1)
    return float(slope), float(intercept)


# CLOSED-LOOP POLES


def two_pole(frequency, first, second):
    return 1 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def fit_poles(frequency, response, top=AC_FIT_TOP):
    """Two real poles whose product matches the response normalised to its lowest frequency.

    The error is taken on the complex logarithm, so decades weigh alike. A coarse grid
    in log frequency is refined seven times around its best point.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 10:
        raise BlockError("the AC record must hold at least 10 points of frequency and response")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise BlockError("the AC record holds a zero or non-finite response")
    keep = frequency <= top
    if keep.sum() < 10:
        raise BlockError(f"fewer than 10 AC points below {top:g} Hz")
    frequency, normalised = frequency[keep], response[keep] / response[0]
    measured = np.log(normalised)

    def error(first, second):
        shape = two_pole(frequency, first, second)
        return np.sum(np.abs(measured - np.log(shape / shape[0])) ** 2)

    low, high = np.log10(frequency[0]), np.log10(1e3 * frequency[-1])
    span = high - low
    centre = np.array([low + span / 2, low + span / 2])
    step = span / 2
    for _ in range(8):
        grid = np.linspace(-1, 1, 21) * step
        best = min((error(10 ** (centre[0] + a), 10 ** (centre[1] + b)), a, b) for a in grid for b in grid)
        centre = centre + best[1:]
        step /= 4
    first, second = sorted(10 ** centre)
    residual = np.sqrt(error(first, second) / frequency.size)
    return float(first), float(second), float(residual)


# CHARGES


def edge_record(time, current):
    """The edge transient's time and differential current, checked to cover every window of the schedule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 100:
        raise BlockError("the edge record must be two equal vectors of at least 100 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BlockError("the edge record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise BlockError("the edge record's time does not increase")
    first = REFERENCE_CYCLE * PERIOD + CLOCK_FALL - WINDOW_LEAD
    last = (SLOW_WINDOW[0] + SLOW_WINDOW[1]) * PERIOD + CLOCK_FALL - WINDOW_LEAD
    if time[0] > first or time[-1] < last:
        raise BlockError(f"the edge record runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not over the windows from {first:.4g} to {last:.4g} s")
    return time, current


def area(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(values, points))


def window_charge(time, current, cycle, step=0.0):
    """Excess charge of one cycle's window against its opening level and a step at the falling clock edge."""
    edge = cycle * PERIOD + CLOCK_FALL
    start, stop = edge - WINDOW_LEAD, edge + PERIOD - WINDOW_LEAD
    opening = float(np.interp(start, time, current))
    return area(time, current, start, stop) - opening * (stop - start) - step * (stop - edge)


def charge_differences(time, current, steps):
    """The reset pattern's charge and, for every tap, its flip and flip back less that charge.

    current is the differential current from the array into the summing nodes and
    steps[k] the DC change of tap k from 0 to 1.
    """
    time, current = edge_record(time, current)
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (TAPS,):
        raise BlockError(f"the charges need {TAPS} tap steps")
    reference = window_charge(time, current, REFERENCE_CYCLE)
    flip, back = np.zeros(TAPS), np.zeros(TAPS)
    for cycle, tap, rises in edges():
        difference = window_charge(time, current, cycle, steps[tap] if rises else -steps[tap]) - reference
        if cycle == flip_cycles(tap)[0]:
            flip[tap] = difference
        else:
            back[tap] = difference
    return reference, flip, back


def pattern_transition_charge(time, current):
    """Sum over the taps of the transition term, from the means of the two toggle patterns.

    Each tap's mean charge is [Q(0,1) + Q(1,0)] / 2 in the fast pattern and the mean of
    all four charges in the slow one, at the same density of ones, so the means differ
    by half the transition term over a period.
    """
    time, current = edge_record(time, current)
    means = []
    for first, cycles in (FAST_WINDOW, SLOW_WINDOW):
        start = first * PERIOD + CLOCK_FALL - WINDOW_LEAD
        stop = start + cycles * PERIOD
        means.append(area(time, current, start, stop) / (stop - start))
    return 2 * PERIOD * (means[0] - means[1])


def split_charges(reference, flip, back, steps, transition):
    """charge_00 to charge_11 of every tap, whose transition terms add up to the measured one.

    The reset pattern's charge and the transition term are shared among the taps by
    current, and the measured differences set the rest.
    """
    steps = np.asarray(steps, dtype=float)
    flip = np.asarray(flip, dtype=float)
    back = np.asarray(back, dtype=float)
    if steps.shape != (TAPS,) or flip.shape != (TAPS,) or back.shape != (TAPS,):
        raise BlockError(f"the charges need {TAPS} steps, flips and flips back")
    if np.any(steps <= 0):
        raise BlockError(f"a tap step is not positive: {steps}")
    share = steps / steps.sum()
    held = reference * share
    away = held + flip
    returned = held + back
    opposite = held + flip + back - 2 * transition * share
    reset_high = np.array([(TAP_RESET >> k) & 1 for k in range(TAPS)], dtype=bool)
    return {
        "charge_00": np.where(reset_high, opposite, held),
        "charge_01": np.where(reset_high, returned, away),
        "charge_10": np.where(reset_high, away, returned),
        "charge_11": np.where(reset_high, held, opposite),
    }


# PARAMETERS


def parameters(folder, noise_inband):
    """The model's parameters from the records that the two runs wrote in folder."""
    output, into_p, into_n = operating_points(folder / "model_dc.txt")
    on, off = tap_currents(into_p, into_n)
    transresistance, offset = dc_transfer(output, into_p, into_n)

    ac = read_wrdata(folder / "model_ac.txt")
    response = ac["zr"] + 1j * ac["zi"]
    first, second, residual = fit_poles(ac["frequency"], response)
    if abs(response[0].real / transresistance - 1) > 0.01:
        raise BlockError(f"AC transimpedance {response[0].real:.5g} ohm at {ac['frequency'][0]:g} Hz "
                         f"is not the DC figure {transresistance:.5g} ohm")

    edge = read_wrdata(folder / "model_edges.txt")
    missing = [name for name in ("time", "i(vsp)", "i(vsn)") if name not in edge]
    if missing:
        raise BlockError(f"{folder / 'model_edges.txt'}: no column {', '.join(missing)}")
    current = edge["i(vsp)"] - edge["i(vsn)"]
    reference, flip, back = charge_differences(edge["time"], current, on + off)
    transition = pattern_transition_charge(edge["time"], current)
    charges = split_charges(reference, flip, back, on + off, transition)

    if not noise_inband > 0:
        raise BlockError(f"in-band noise {noise_inband} is not positive")
    return {
        "period": PERIOD,
        "tap_on": on,
        "tap_off": off,
        **charges,
        "transresistance": transresistance,
        "poles": [first, second],
        "offset": offset,
        "noise_inband": noise_inband,
    }, residual, transition


def simulate(corner):
    """Run both block simulations at the corner and seed.

    Returns the parameters, the pole fit's rms error and the sum over the taps of the transition term.
    """
    log = run(corner, "model_static", deck(corner.includes, corner.vdd, "static"), minutes=10)
    run(corner, "model_edges", deck(corner.includes, corner.vdd, "edges"), minutes=10)
    noise = echoed(log, "block_", ["noise_inband"])["noise_inband"]
    return parameters(corner.folder, noise)
