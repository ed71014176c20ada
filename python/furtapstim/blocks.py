"""Block simulations that give fts_dac_model its parameters at one corner and seed."""
import numpy as np

from furtapstim.bench import echoed, run
from furtapstim.records import TAP_RESET, read_wrdata
from furtapstim.trimlines import code_sources, pin_lines

TAPS = 16
PERIOD = 10e-9
TRIM_CODE = 31
CLOCK_FALL = 7.55e-9         # the switches move on the falling clock edge, mid-edge
# The tap pins change in the middle of the clock's high phase, while the driver
# latches are shut. Just after the rising edge, as from the logic, they raced the
# clock buffer at slow and passed through the still transparent latches.
TAP_CHANGE = 5.0e-9
WINDOW_LEAD = 2.5e-9         # charge window opens this long before the switching edge
FIRST_EDGE_CYCLE = 1
# Then every tap toggles at once: each cycle (pattern 0101) and every other cycle
# (pattern 0011). Each pattern's mean is taken over its last period.
FAST_CYCLES = tuple(range(FIRST_EDGE_CYCLE + TAPS, FIRST_EDGE_CYCLE + TAPS + 4))
SLOW_CYCLES = tuple(range(FAST_CYCLES[-1] + 1, FAST_CYCLES[-1] + 7, 2))
FAST_WINDOW = (FAST_CYCLES[-2], 2)      # first cycle and length
SLOW_WINDOW = (SLOW_CYCLES[-2], 4)
STOP_CYCLES = SLOW_WINDOW[0] + SLOW_WINDOW[1] + 1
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
# Tap k toggles at cycle 1 + k, alone in its cycle, and its charge is taken over
# that cycle. A window resolves one edge to about 1 fC, while a tap's rise and fall
# cancel to a few tenths of a femtocoulomb, so their sum over all taps is taken
# from two patterns of equal density that differ only in their rate of pulses. It
# is shared among the taps by current, which gives each tap's other edge.


def edge_cycles(tap):
    return (FIRST_EDGE_CYCLE + tap,)


def toggles(tap):
    return edge_cycles(tap) + FAST_CYCLES + SLOW_CYCLES


def all_edges():
    """(cycle, tap, rising) for every switching edge of the transient, in time order."""
    found = []
    for tap in range(TAPS):
        level = (TAP_RESET >> tap) & 1
        for cycle in toggles(tap):
            found.append((cycle, tap, level == 0))
            level ^= 1
    return sorted(found)


def edges():
    """The edges that have a window of their own, one in each cycle."""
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
+ settle vbp vbc ibtia fts_bias
xarray vdd vbp vbc {dps} {dns} asump asumn fts_array
vsp asump sump 0
vsn asumn sumn 0
xtia vdd 0 sump sumn vcm ibtia outp outn fts_tia
cw_vbp vbp 0 30f
cw_vbc vbc 0 30f
cw_sump sump 0 40f
cw_sumn sumn 0 40f
cw_ibtia ibtia 0 20f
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
xdrivers vdd 0 clk {names} {dps} {dns} fts_drivers
vclk clksrc 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
cwclk clk 0 30f
{chr(10).join(taps)}

.control
save i(vsp) i(vsn)
* A 1 ns step limit holds the summed net charge within 2% of a run at reltol 1e-5,
* where the default limit of 0.2 ns read 30% low and took a third longer.
tran 0.2n {STOP_CYCLES * PERIOD:.5g} 0 1n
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


# EDGE CHARGES


def edge_charges(time, current, steps):
    """Excess charge of each tap's windowed edge against a step at the falling clock edge.

    current is the differential current from the array into the summing nodes and
    steps[k] the DC change of tap k from off to on. Each window runs from 2.5 ns
    before its edge to 2.5 ns before the next, and the level before it is the
    baseline. Returns the charges and whether each edge was a rise.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 100:
        raise BlockError("the edge record must be two equal vectors of at least 100 points")
    if np.any(np.diff(time) <= 0):
        raise BlockError("the edge record's time does not increase")
    last = edges()[-1][0] * PERIOD + CLOCK_FALL + PERIOD - WINDOW_LEAD
    if time[-1] < last:
        raise BlockError(f"the edge record ends at {time[-1]:.4g} s, before the last window closes at {last:.4g} s")

    def level(at):
        return float(np.interp(at, time, current))

    def area(start, stop):
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.concatenate([[level(start)], current[inside], [level(stop)]])
        return float(np.trapezoid(values, points))

    charges, rising = np.zeros(TAPS), np.zeros(TAPS, dtype=bool)
    for cycle, tap, rises in edges():
        edge = cycle * PERIOD + CLOCK_FALL
        start, stop = edge - WINDOW_LEAD, edge + PERIOD - WINDOW_LEAD
        step = steps[tap] if rises else -steps[tap]
        charges[tap] = area(start, stop) - level(start) * (stop - start) - step * (stop - edge)
        rising[tap] = rises
    return charges, rising


def pattern_net_charge(time, current):
    """Sum over all taps of the net charge of a rise and a fall, from the two patterns' means.

    Every tap makes one pulse in two cycles of the fast pattern and one in four of the
    slow one, at the same density, so the means differ by that sum over four periods.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    means = []
    for first, cycles in (FAST_WINDOW, SLOW_WINDOW):
        start = first * PERIOD + CLOCK_FALL - WINDOW_LEAD
        stop = start + cycles * PERIOD
        if time.size < 2 or time[0] > start or time[-1] < stop:
            raise BlockError(f"the edge record does not cover the pattern window {start:.4g} to {stop:.4g} s")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
        means.append(np.trapezoid(values, points) / (stop - start))
    return 4 * PERIOD * (means[0] - means[1])


def split_charges(measured, rising, steps, net):
    """Rise and fall charges of every tap: the measured edge, and the other edge from the tap's share of the net."""
    steps = np.asarray(steps, dtype=float)
    share = net * steps / steps.sum()
    measured = np.asarray(measured, dtype=float)
    rise = np.where(rising, measured, share - measured)
    return rise, share - rise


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
    current = edge["i(vsp)"] - edge["i(vsn)"]
    measured, rising = edge_charges(edge["time"], current, on + off)
    net = pattern_net_charge(edge["time"], current)
    rise, fall = split_charges(measured, rising, on + off, net)

    if not noise_inband > 0:
        raise BlockError(f"in-band noise {noise_inband} is not positive")
    return {
        "period": PERIOD,
        "tap_on": on,
        "tap_off": off,
        "charge_rise": rise,
        "charge_fall": fall,
        "transresistance": transresistance,
        "poles": [first, second],
        "offset": offset,
        "noise_inband": noise_inband,
    }, residual, net


def simulate(corner):
    """Run both block simulations at the corner and seed.

    Returns the parameters, the pole fit's rms error and the summed net charge of the taps.
    """
    log = run(corner, "model_static", deck(corner.includes, corner.vdd, "static"), minutes=10)
    run(corner, "model_edges", deck(corner.includes, corner.vdd, "edges"), minutes=10)
    noise = echoed(log, "block_", ["noise_inband"])["noise_inband"]
    return parameters(corner.folder, noise)
