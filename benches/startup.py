import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import BenchError, Corner, dac_deck, echoed, run, static_deck  # noqa: E402
from furtapstim.fit import common_mode_error_mv  # noqa: E402

RAMPED = """vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})"""
ON_TIME = "iref vdd irefin 10u\nvcm vcmin 0 0.9"
LATE = "iref vdd irefin pwl(0 0 1.9u 0 2u 10u)\nvcm vcmin 0 pwl(0 0 1.9u 0 2u 0.9)"

# Both outputs are tied to the ramping supply through 100 ohm and let go once it
# has arrived. An initial condition at the full supply while the supply is still
# at 0 V forward-biases the output junctions, which ngspice cannot start from at ff.
HELD_HIGH = """shold_p vdd outp hold 0 hold_switch
shold_n vdd outn hold 0 hold_switch
vhold hold 0 pwl(0 1 1u 1 1.01u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12"""

# start name: (sources, last arrival in us)
STARTS = {
    "zero": (f"{RAMPED}\n{ON_TIME}", 1.0),
    "outputs_high": (f"{RAMPED}\n{ON_TIME}\n{HELD_HIGH}", 1.0),
    "late_inputs": (f"{RAMPED}\n{LATE}", 2.0),
}
LATE_IREF = 2.0     # us, when iref reaches its value in the late start
BIAS_SETTLED = 1.5  # us after iref, when the bias lines are judged

# The NMOS gate bus is the iref pin itself, and ibtia is a net of fts_dac, so both
# stay readable when the leaf blocks are extracted.
BIAS_NODES = {"bus": "v(iref)", "ibtia": "v(xdut.ibtia)"}

# Reference step of the bias levels deck, as a fraction of iref
REFERENCE_STEP = 0.01

# The clock edges set the step, so it is only capped at half a clock period.
TRAN = "tran 10n {stop}u 0 5n uic"

# The row reads millivolts of settled common mode, so the absolute tolerances of
# current and charge are ten times the defaults (10 pA, 0.1 fC), which saves about a
# quarter of the time: the common-mode error moved by 0.03 mV at tt and 0.11 mV in
# the late start at slow, and the bias settling figures by less than 0.003%. The
# same settings moved the whole DAC's gain in the fullscale bench by 0.4%, so no
# other bench uses them. Device bypass, which would save as much again, froze the
# slow bias lines 1.4% of their current away from their final levels.
OPTIONS = "klu itl4=200 abstol=1e-11 chgtol=1e-13"


def settling_error_pct(level, final, slope):
    """Distance of a bias node from its final level, as a percent of the current it sets.

    slope is the node's change for a relative change of its current (volts per unit of
    ln I), from two operating points, so the figure reads the same for the NMOS gate bus
    and the TIA's PMOS bias, whose slopes differ in sign.
    """
    for name, value in (("level", level), ("final", final), ("slope", slope)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"bias {name} is not a number: {value!r}")
    if abs(slope) < 1e-4:
        raise BenchError(f"bias slope of {slope!r} V is too small to convert into a current")
    return 100.0 * abs((level - final) / slope)


def bias_levels(corner):
    """Final levels of the bias nodes and their slopes, from operating points at iref and 1% above."""
    names = [f"{node}_{kind}" for node in BIAS_NODES for kind in ("final", "slope")]
    # Each op opens a plot of its own, so the first levels cross over as strings.
    lets = "\n".join(f'let {node}_final = {probe}\nset {node}_first = "$&{node}_final"'
                     for node, probe in BIAS_NODES.items())
    slopes = "\n".join(f"let {node}_final = ${node}_first\n"
                       f"let {node}_slope = ({probe} - {node}_final) / {math.log1p(REFERENCE_STEP)}"
                       for node, probe in BIAS_NODES.items())
    echoes = "\n".join(f'echo "levels_{name} = $&{name}"' for name in names)
    control = f"""op
{lets}
alter iref dc = {10e-6 * (1 + REFERENCE_STEP)}
op
{slopes}
{echoes}"""
    deck = static_deck(corner, "startup: final bias levels, static taps, settle high", control, "klu", settle="vdd")
    return echoed(run(corner, "levels", deck), "levels_", names)


def start(corner, name):
    sources, arrival = STARTS[name]
    stop = arrival + 2.0
    saves = "v(outp) v(outn) v(vcm) v(settle)"
    measures = ""
    names = ["outp", "outn", "vcm", "settle"]
    if name == "late_inputs":
        saves += " " + " ".join(BIAS_NODES.values())
        judged = LATE_IREF + BIAS_SETTLED
        for node, probe in BIAS_NODES.items():
            measures += f"""meas tran {node}_judged find {probe} at={judged}u
echo "startup_{node} = $&{node}_judged"
"""
            names.append(node)
    body = f"""* START: {name.replace('_', ' ')}, MEASURED 2 US AFTER THE LAST INPUT
.control
save {saves}
{TRAN.format(stop=stop)}
meas tran outp_end find v(outp) at={stop}u
meas tran outn_end find v(outn) at={stop}u
meas tran vcm_end find v(vcm) at={stop}u
meas tran settle_end find v(settle) at={stop}u
echo "startup_outp = $&outp_end"
echo "startup_outn = $&outn_end"
echo "startup_vcm = $&vcm_end"
echo "startup_settle = $&settle_end"
{measures}.endc"""
    # The stimulus stays in reset with the clock running, so the taps hold the
    # mid-scale reset pattern. The row judges the self-biased blocks, and a
    # switching array would triple the cost of every cycle.
    deck = dac_deck(corner, f"startup: {name}", "start", body, options=OPTIONS, sources=sources,
                    reset_end=f"{stop + 1.0}u")
    values = echoed(run(corner, name, deck, minutes=30), "startup_", names)
    if values["settle"] < corner.vdd / 2:
        raise BenchError(f"settle fell during the {name} start, so the filter was not bypassed")
    return values


def main():
    corner = Corner()
    levels = bias_levels(corner)
    for name in STARTS:
        values = start(corner, name)
        print(f"cm_error_mv = {common_mode_error_mv(values['outp'], values['outn'], values['vcm']):.3f}")
        if name == "late_inputs":
            for node in BIAS_NODES:
                error = settling_error_pct(values[node], levels[f"{node}_final"], levels[f"{node}_slope"])
                print(f"{node}_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
