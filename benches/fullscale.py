import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import BenchError, Corner, run, static_full_scale, stream_record, table  # noqa: E402
from furtapstim.fit import FULL_SCALE_U, FULL_SCALE_VPP, fit_records  # noqa: E402
from furtapstim.trimlines import pin_lines, sweep_sources  # noqa: E402
from furtapstim.weights import WEIGHTS  # noqa: E402

MID = 31
# The run starts from the reset state and its stream is known from there. The fit still
# skips 60 cycles, because the single pole does not follow the first step from mid-scale
# exactly: a skip of 30 moved the gain by 0.02% and the pole by 5%.
RESET_CYCLE, SKIP, MEASURED = 1, 60, 200     # cycles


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


def main():
    corner = Corner()
    current = code_currents(corner)
    static_vpp = 2 * FULL_SCALE_U * static_full_scale(corner, MID)
    full_scale = static_vpp * current / current[MID]
    code = int(np.argmin(np.abs(full_scale - FULL_SCALE_VPP)))
    print(f"dc_code = {code}")
    print(f"static_pretrim_error_pct = {100 * (middle(full_scale) / FULL_SCALE_VPP - 1):.3f}")

    # No DC solution sees the return-to-both-on pulse or the bias lines once settle
    # has fallen, so the sweep is rescaled by the transient's own gain and the code
    # chosen again.
    fit = fit_records([record(corner, "dcp", code), record(corner, "dcn", code)], WEIGHTS, skip=SKIP)
    clocked = full_scale * 2 * FULL_SCALE_U * fit.gain / full_scale[code]
    print(f"clocked_ratio = {clocked[code] / full_scale[code]:.5f}")
    print(f"pretrim_error_pct = {100 * (middle(clocked) / FULL_SCALE_VPP - 1):.3f}")
    better = int(np.argmin(np.abs(clocked - FULL_SCALE_VPP)))
    if better != code:
        print(f"first_code_error_pct = {fit.gain_error_pct():.3f}")
        code = better
        fit = fit_records([record(corner, "dcp", code), record(corner, "dcn", code)], WEIGHTS, skip=SKIP)
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {fit.gain_error_pct():.3f}")
    print(f"fit_pole_ns = {fit.tau * 10:.2f}")


def middle(full_scale):
    """Full scale at the middle of the trim range, the mean of codes 31 and 32."""
    return (full_scale[31] + full_scale[32]) / 2


if __name__ == "__main__":
    main()
