import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import BenchError, Corner, echoed, run, static_full_scale, stream_record, table, trim_sources  # noqa: E402
from furtapstim.fit import FULL_SCALE_U, FULL_SCALE_VPP, fit_records  # noqa: E402
from furtapstim.trimlines import pin_lines, sweep_sources  # noqa: E402
from furtapstim.weights import WEIGHTS  # noqa: E402

MID = 31
# The run starts from the reset state and its stream is known from there. The fit still
# skips 60 cycles, because the single pole does not follow the first step from mid-scale
# exactly: a skip of 30 moved the gain by 0.02% and the pole by 5%. Refitted over the
# first 80 of their 200 measured cycles, the records of the CI run on d46e9ae moved the
# gain by at most 0.004% at the three corners, so the bench simulates 80.
RESET_CYCLE, SKIP, MEASURED = 1, 60, 80     # cycles
# Clocked ratio: every tap held high, then low, for HALF cycles each, and the
# mean current taken over the last WINDOW cycles of each half.
PERIOD = 10e-9
HALF, WINDOW = 8, 4
CLOCK_FALL = 7.55e-9


def code_currents(corner):
    """Array current into summing nodes held at the TIA input level, for all 64 codes."""
    taps = " ".join(f"dp{k}" for k in range(15, -1, -1)) + "\n+ " + " ".join(f"dn{k}" for k in range(15, -1, -1))
    deck = f"""trim search: array current at every code
{corner.includes}
vdd vdd 0 {{vdd}}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
rsettle 0 settle 1k
vcode code 0 {MID}
{sweep_sources()}vtaplo taplo 0 0
vtaphi taphi 0 {{vdd}}
""" + "\n".join(f"rdp{k} {'taplo' if k % 2 == 0 else 'taphi'} dp{k} 100\nrdn{k} {'taphi' if k % 2 == 0 else 'taplo'} dn{k} 100"
                for k in range(16)) + f"""
vsump sump 0 0.5
vsumn sumn 0 0.5
xbias vdd 0 iref
{pin_lines()}
+ settle vbp vbc ibtia ibrz fts_bias
xrzbias ibrz ibrz vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtiabias ibtia ibtia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarray vdd vbp vbc
+ {taps} sump sumn fts_array
.control
save i(vsump) i(vsumn)
dc vcode 0 63 1
let total = i(vsump) + i(vsumn)
set wr_singlescale
set wr_vecnames
wrdata codes.txt total
.endc
.end
"""
    run(corner, "codes", deck)
    columns = table(corner, "codes.txt")
    current = columns["total"]
    if len(current) != 64 or np.any(current <= 0):
        raise BenchError("the code sweep did not give 64 positive currents")
    return current


def record(corner, image, trim_code):
    return stream_record(corner, f"fullscale: {image}", image, trim_code, RESET_CYCLE + SKIP + MEASURED)


def whole_dac_fit(corner, code):
    """Gain and pole of the whole DAC at a trim code, from its two DC streams."""
    records = [record(corner, "dcp", code), record(corner, "dcn", code)]
    return fit_records(records, WEIGHTS, skip=SKIP, least=MEASURED)


def clocked_ratio(corner, code):
    """Mean differential current of the clocked array against its DC value, every tap on one side.

    Bias, drivers and array run with the summing nodes held at the TIA input level,
    the clock through a kit buffer, and the taps switched in the clock's high phase.
    """
    dps = " ".join(f"dp{k}" for k in range(15, -1, -1))
    dns = " ".join(f"dn{k}" for k in range(15, -1, -1))
    names = " ".join(f"tap{k}" for k in range(15, -1, -1))
    flip = HALF * PERIOD + 5e-9
    taps = "\n".join(f"rtap{k} tapsrc tap{k} 50" for k in range(16))
    windows = []
    for name, start in (("high", HALF - WINDOW), ("low", 2 * HALF - WINDOW)):
        begin = start * PERIOD + CLOCK_FALL - 2.5e-9
        for side in ("p", "n"):
            windows.append(f"meas tran {name}_{side} avg i(vs{side}) from={begin:.5g} to={begin + WINDOW * PERIOD:.5g}")
    deck = f"""fullscale: clocked against static array current at code {code}
{corner.includes}
.option klu
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
rsettle 0 settle 1k
{trim_sources(code)}
vtap tapsrc 0 dc {{vdd}} pwl(0 {{vdd}} {flip:.5g} {{vdd}} {flip + 100e-12:.5g} 0)
{taps}
vclk clksrc 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
cwclk clk 0 30f
xbias vdd 0 iref
{pin_lines()}
+ settle vbp vbc ibtia ibrz fts_bias
xtiabias ibtia ibtia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrivers vdd 0 clk ibrz {names} {dps} {dns} fts_drivers
xarray vdd vbp vbc {dps} {dns} asump asumn fts_array
vsp asump sump 0
vsn asumn sumn 0
vsump sump 0 0.5
vsumn sumn 0 0.5
.control
op
let static_high = i(vsp) - i(vsn)
set first = "$&static_high"
alter vtap dc = 0
op
let static_low = i(vsp) - i(vsn)
set second = "$&static_low"
tran 0.2n {(2 * HALF + 1) * PERIOD:.5g} 0 1n
{chr(10).join(windows)}
let static_high = $first
let static_low = $second
let ratio = ((high_p - high_n) - (low_p - low_n)) / (static_high - static_low)
echo "clock_ratio = $&ratio"
.endc
.end
"""
    ratio = echoed(run(corner, f"clocked_{code}", deck), "clock_", ["ratio"])["ratio"]
    if not 0.8 < ratio < 1.05:
        raise BenchError(f"clocked ratio {ratio:.5f} at code {code} is outside 0.8 to 1.05")
    return ratio


def main():
    corner = Corner()
    current = code_currents(corner)
    static_vpp = 2 * FULL_SCALE_U * static_full_scale(corner, MID)
    full_scale = static_vpp * current / current[MID]
    print(f"static_pretrim_error_pct = {100 * (middle(full_scale) / FULL_SCALE_VPP - 1):.3f}")

    # No DC solution sees the return-to-both-on pulse, so the sweep is rescaled by the
    # clocked ratio of a short transient before the code is chosen.
    ratio = clocked_ratio(corner, MID)
    clocked = full_scale * ratio
    code = int(np.argmin(np.abs(clocked - FULL_SCALE_VPP)))
    print(f"clocked_ratio = {ratio:.5f}")
    print(f"predicted_error_pct = {100 * (clocked[code] / FULL_SCALE_VPP - 1):.3f}")

    # The whole DAC adds what the short run leaves out (the TIA, the bias lines once
    # settle has fallen), so a code that its transient shows to be off is moved once more.
    fit = whole_dac_fit(corner, code)
    measured = full_scale * 2 * FULL_SCALE_U * fit.gain / full_scale[code]
    better = int(np.argmin(np.abs(measured - FULL_SCALE_VPP)))
    if better != code:
        print(f"first_code_error_pct = {fit.gain_error_pct():.3f}")
        code = better
        fit = whole_dac_fit(corner, code)
    print(f"pretrim_error_pct = {100 * (middle(measured) / FULL_SCALE_VPP - 1):.3f}")
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {fit.gain_error_pct():.3f}")
    print(f"fit_pole_ns = {fit.tau * 10:.2f}")


def middle(full_scale):
    """Full scale at the middle of the trim range, the mean of codes 31 and 32."""
    return (full_scale[31] + full_scale[32]) / 2


if __name__ == "__main__":
    main()
