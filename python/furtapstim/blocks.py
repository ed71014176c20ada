"""Block simulations that give fts_dac_model its parameters at one corner and seed."""
import numpy as np

from furtapstim.bench import echoed, run
from furtapstim.noiseband import lin_sweep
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
# The edge transient is three runs of one deck, each from its own operating point.
# Two hold every tap at 0 and at 1, so that their outputs start settled: a step of the
# whole scale leaves a tail of the TIA's 58 ns pole on the summing nodes that is still
# 1% of the current 12 cycles later. The third starts from the reset pattern, whose
# taps alternate, and toggles every tap in the same cycles, so its output stays near
# mid-scale: each cycle (pattern 0101), then every other cycle (pattern 0011).
HELD_RUNS = ("zeros", "ones")
HOLD_WINDOW = (2, 2)          # (first cycle, number of cycles): the pulses of two cycles settle first
PATTERN_LEAD = 2
FAST_CYCLES = tuple(range(PATTERN_LEAD, PATTERN_LEAD + 4))
SLOW_CYCLES = (FAST_CYCLES[-1] + 1, FAST_CYCLES[-1] + 3)
# The fast pattern's mean is taken over its last period, after one that lets it
# settle. The slow one needs no lead, since the taps are toggling already.
FAST_WINDOW = (FAST_CYCLES[-2], 2)
SLOW_WINDOW = (SLOW_CYCLES[0], 4)
TOGGLE_CYCLES = FAST_CYCLES + SLOW_CYCLES   # every tap toggles in these cycles of the pattern run
RUN_WINDOWS = {"zeros": [HOLD_WINDOW], "ones": [HOLD_WINDOW], "patterns": [FAST_WINDOW, SLOW_WINDOW]}


def stop_time(run):
    """Each run ends just after its last window."""
    first, cycles = RUN_WINDOWS[run][-1]
    return (first + cycles) * PERIOD + CLOCK_FALL - WINDOW_LEAD + 0.5e-9


BAND_LOW = 1e3
BAND_EDGE = 390625.0
# The closed loop has a complex pair near 25 MHz that two real poles cannot
# follow, so the fit stops at 10 MHz, where the RC pole and the pair's delay show.
AC_FIT_TOP = 10e6
# Points of the DC sweep: the reset pattern, its 16 single flips, every tap at 0 and at 1
ALL_ZEROS, ALL_ONES = TAPS + 1, TAPS + 2
SWEEP_POINTS = TAPS + 3
# The tap pins change while the latches are shut, so their edges need no kit buffer.
TAP_DRIVE_OHMS = 50


class BlockError(RuntimeError):
    pass


# EDGE SCHEDULE
# Every tap passes through both-on at every falling clock edge, so each cycle holds a
# charge of all 16 taps, Q(a, b) for its old bit a and new bit b. Only sums over the
# taps enter the mean output, and only the transition term
# [Q(0,1) + Q(1,0) - Q(0,0) - Q(1,1)] / 2 makes distortion, so each sum is taken
# from means over whole periods: the held runs against the DC levels, and the two
# patterns, of equal density, against each other.


def tap_pwl(tap):
    """Edge schedule of one tap pin in the pattern run, from its reset level."""
    level = (TAP_RESET >> tap) & 1
    points = [f"0 {{vdd * {level}}}"]
    for cycle in TOGGLE_CYCLES:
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
        single = f"abs(v(select) - {k + 1}) < 0.5 ? {1 - reset} : {reset}"
        on = f"v(select) > {ALL_ONES - 0.5} ? 1 : v(select) > {ALL_ZEROS - 0.5} ? 0 : {single}"
        gates += [f"bdp{k} gp{k} 0 v = ({on}) ? 0 : {vdd:g}", f"rdp{k} gp{k} dp{k} 1k",
                  f"bdn{k} gn{k} 0 v = ({on}) ? {vdd:g} : 0", f"rdn{k} gn{k} dn{k} 1k"]
    return f"""
* SWITCH GATES
* Point 0 of the sweep holds the reset pattern and point k + 1 flips tap k alone.
* The last two points hold every tap at 0 and at 1.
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
dc vselect 0 {ALL_ONES} 1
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
* The sweep's first and last points are the band's ends, as ngspice integrates between them.
* The integrated plot is the current one after the analysis.
noise v(outp, outn) iacp {lin_sweep(BAND_LOW, BAND_EDGE)} 1
echo "block_noise_inband = $&onoise_total"
.endc"""


def _edges(dps, dns):
    names = " ".join(f"tap{k}" for k in range(TAPS - 1, -1, -1))
    taps = []
    for k in range(TAPS):
        taps += [f"vpat{k} pat{k} 0 {tap_pwl(k)}",
                 f"btap{k} tsrc{k} 0 v = v(mode) < 0.5 ? 0 : v(mode) < 1.5 ? {{vdd}} : v(pat{k})",
                 f"rtsrc{k} tsrc{k} tap{k} {TAP_DRIVE_OHMS}",
                 f"cwtap{k} tap{k} 0 10f"]
    runs = []
    for mode, name in enumerate(HELD_RUNS + ("patterns",)):
        runs.append(f"""alter vmode dc = {mode}
tran 0.2n {stop_time(name):.5g} 0 1n
wrdata model_{name}.txt i(vsp) i(vsn)""")
    return f"""
* DRIVERS, CLOCK AND TAP PINS
* The tap pins take mode 0 (every tap at 0), 1 (every tap at 1) or 2 (the patterns).
xdrivers vdd 0 clk ibrz {names} {dps} {dns} fts_drivers
vclk clksrc 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
cwclk clk 0 30f
vmode mode 0 0
{chr(10).join(taps)}

.control
save i(vsp) i(vsn)
set wr_singlescale
set wr_vecnames
* Against a run at reltol 1e-5 with a 0.1 ns step limit, the 1 ns limit holds the
* transition term within 0.004 fC and each held sum within 0.5 fC.
{chr(10).join(runs)}
.endc"""


# OPERATING POINTS


def operating_points(path):
    """Differential output and the current into each summing node at the points of the DC sweep."""
    table = read_wrdata(path)
    try:
        columns = [np.asarray(table[name], dtype=float) for name in ("vd", "i(vsp)", "i(vsn)")]
    except KeyError as error:
        raise BlockError(f"{path}: no column {error}") from None
    if any(column.shape != (SWEEP_POINTS,) for column in columns):
        raise BlockError(f"{path}: {columns[0].size} sweep points, {SWEEP_POINTS} expected")
    return columns


def _sweep(into_p, into_n):
    into_p, into_n = np.asarray(into_p, dtype=float), np.asarray(into_n, dtype=float)
    if into_p.shape != (SWEEP_POINTS,) or into_n.shape != (SWEEP_POINTS,):
        raise BlockError(f"the DC sweep needs {SWEEP_POINTS} points on each node")
    return into_p, into_n


def tap_currents(into_p, into_n):
    """tap_on and tap_off of every tap, from the reset pattern (point 0) and its single flips.

    Flipping tap k moves its current from one summing node to the other.
    """
    into_p, into_n = _sweep(into_p, into_n)
    moved_p = into_p[1:TAPS + 1] - into_p[0]
    moved_n = into_n[1:TAPS + 1] - into_n[0]
    was_on = np.array([(TAP_RESET >> k) & 1 for k in range(TAPS)], dtype=bool)
    on = np.where(was_on, -moved_p, moved_p)
    off = np.where(was_on, moved_n, -moved_n)
    if np.any(on <= 0) or np.any(off <= 0):
        raise BlockError(f"a tap current is not positive: on {on}, off {off}")
    return on, off


def held_currents(into_p, into_n, steps):
    """Differential current with every tap at 0 and with every tap at 1.

    Their difference must be the sum of the tap steps from the single flips, or the
    taps do not add and the held charges cannot be taken against these levels.
    """
    into_p, into_n = _sweep(into_p, into_n)
    zeros = into_p[ALL_ZEROS] - into_n[ALL_ZEROS]
    ones = into_p[ALL_ONES] - into_n[ALL_ONES]
    total = float(np.sum(steps))
    if not total > 0 or abs((ones - zeros) / total - 1) > 0.01:
        raise BlockError(f"every tap at 1 less every tap at 0 is {ones - zeros:.5g} A, "
                         f"not the sum {total:.5g} A of the tap steps within 1%")
    return float(zeros), float(ones)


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


def window_span(window):
    """Start and stop of a window of whole periods, which opens WINDOW_LEAD before its first falling edge."""
    first, cycles = window
    start = first * PERIOD + CLOCK_FALL - WINDOW_LEAD
    return start, start + cycles * PERIOD


def edge_record(time, current, run):
    """One run's time and differential current, checked to cover every window of that run."""
    if run not in RUN_WINDOWS:
        raise BlockError(f"unknown edge run {run!r}")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 100:
        raise BlockError(f"the {run} record must be two equal vectors of at least 100 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BlockError(f"the {run} record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise BlockError(f"the {run} record's time does not increase")
    first = min(window_span(window)[0] for window in RUN_WINDOWS[run])
    last = max(window_span(window)[1] for window in RUN_WINDOWS[run])
    if time[0] > first or time[-1] < last:
        raise BlockError(f"the {run} record runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not over its windows from {first:.4g} to {last:.4g} s")
    return time, current


def area(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(values, points))


def mean_current(time, current, window):
    start, stop = window_span(window)
    return area(time, current, start, stop) / (stop - start)


def held_charge(time, current, run, level):
    """Sum over the taps of Q(0,0) (run "zeros") or Q(1,1) (run "ones"), in coulombs.

    level is the DC differential current of the held pattern. The clocked mean exceeds
    it by the charge of one cycle over a period.
    """
    if run not in HELD_RUNS:
        raise BlockError(f"{run!r} is not a held run")
    time, current = edge_record(time, current, run)
    return PERIOD * (mean_current(time, current, HOLD_WINDOW) - level)


def pattern_transition_charge(time, current):
    """Sum over the taps of the transition term, from the means of the two toggle patterns.

    Each tap's mean charge is [Q(0,1) + Q(1,0)] / 2 in the fast pattern and the mean of
    all four charges in the slow one, at the same density of ones, so the means differ
    by half the transition term over a period.
    """
    time, current = edge_record(time, current, "patterns")
    return 2 * PERIOD * (mean_current(time, current, FAST_WINDOW) - mean_current(time, current, SLOW_WINDOW))


def split_charges(charge_00, charge_11, transition, steps):
    """charge_00 to charge_11 of every tap from their sums over the taps, shared by current.

    Every tap passes through the same both-on pulse, so its charges scale with its step.
    Q(0,1) + Q(1,0) follows from the transition term. How it divides between the two is
    a first difference d[n] - d[n-1] of each tap, which moves neither the mean output
    nor the distortion, and is not measured, so the two take half each.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (TAPS,):
        raise BlockError(f"the charges need {TAPS} tap steps")
    if np.any(steps <= 0):
        raise BlockError(f"a tap step is not positive: {steps}")
    if not all(np.isfinite(value) for value in (charge_00, charge_11, transition)):
        raise BlockError(f"a summed charge is not finite: {charge_00}, {charge_11}, {transition}")
    toggled = transition + (charge_00 + charge_11) / 2
    share = steps / steps.sum()
    return {"charge_00": charge_00 * share, "charge_01": toggled * share,
            "charge_10": toggled * share, "charge_11": charge_11 * share}


def edge_current(path):
    """Time and differential current of one run of the edge transient."""
    edge = read_wrdata(path)
    missing = [name for name in ("time", "i(vsp)", "i(vsn)") if name not in edge]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    return edge["time"], edge["i(vsp)"] - edge["i(vsn)"]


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

    levels = dict(zip(HELD_RUNS, held_currents(into_p, into_n, on + off)))
    held = [held_charge(*edge_current(folder / f"model_{run}.txt"), run, levels[run]) for run in HELD_RUNS]
    transition = pattern_transition_charge(*edge_current(folder / "model_patterns.txt"))
    charges = split_charges(*held, transition, on + off)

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
