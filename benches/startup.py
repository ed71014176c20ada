import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import BenchError, Corner, dac_deck, echoed, run  # noqa: E402
from furtapstim.fit import common_mode_error_mv  # noqa: E402

RAMPED = """vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})"""
ON_TIME = "iref vdd irefin 10u\nvcm vcmin 0 0.9"
LATE = "iref vdd irefin pwl(0 0 1.9u 0 2u 10u)\nvcm vcmin 0 pwl(0 0 1.9u 0 2u 0.9)"

# start name: (sources, initial conditions, last arrival in us)
STARTS = {
    "zero": (f"{RAMPED}\n{ON_TIME}", "", 1.0),
    "outputs_high": (f"{RAMPED}\n{ON_TIME}", ".ic v(outp)={vdd} v(outn)={vdd}", 1.0),
    "late_inputs": (f"{RAMPED}\n{LATE}", "", 2.0),
}


def start(corner, name):
    sources, initial, arrival = STARTS[name]
    stop = arrival + 2.0
    body = f"""* START: {name.replace('_', ' ')}, MEASURED 2 US AFTER THE LAST INPUT
{initial}
.control
save v(outp) v(outn) v(vcm) v(settle)
tran 1n {stop}u uic
meas tran outp_end find v(outp) at={stop}u
meas tran outn_end find v(outn) at={stop}u
meas tran vcm_end find v(vcm) at={stop}u
meas tran settle_end find v(settle) at={stop}u
echo "startup_outp = $&outp_end"
echo "startup_outn = $&outn_end"
echo "startup_vcm = $&vcm_end"
echo "startup_settle = $&settle_end"
.endc"""
    # Reset is held until the supply is up, so the logic's flops see clock edges while it is low.
    deck = dac_deck(corner, f"startup: {name}", "start", body, sources=sources, reset_end="1.5u")
    values = echoed(run(corner, name, deck, minutes=30), "startup_", ("outp", "outn", "vcm", "settle"))
    if values["settle"] < corner.vdd / 2:
        raise BenchError(f"settle fell during the {name} start, so the filter was not bypassed")
    return common_mode_error_mv(values["outp"], values["outn"], values["vcm"])


def main():
    corner = Corner()
    for name in STARTS:
        print(f"cm_error_mv = {start(corner, name):.3f}")


if __name__ == "__main__":
    main()
