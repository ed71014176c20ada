import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import Corner, dac_deck, run, static_full_scale, table  # noqa: E402
from furtapstim.fit import half_scale_error_pct, isi_diff_pct, mean_difference_uv, periodic_mean  # noqa: E402

PERIOD = 10e-9
PATTERN = 4 * PERIOD
# The pattern's start leaves a tail of the output pole (about 6 cycles) that must fall
# under a microvolt. A noiseless periodic output needs no more than two whole periods.
SETTLING = 68                    # cycles before the first whole pattern
PERIODS = 2
START = SETTLING * PERIOD + 2.5e-9
STOP = START + PERIODS * PATTERN + 5e-9
RELTOL = 1e-4                    # the reltol check holds it against ten times tighter


def window_mean(times, values):
    """Mean of the differential output over the bench's whole patterns."""
    return periodic_mean(times, values, PATTERN, START, PERIODS)


def pattern_mean(corner, image, reltol):
    name = f"{image}_{reltol:.0e}".replace("-", "m")
    body = f"""* PATTERN {image}, RELTOL {reltol:g}
.option reltol={reltol}
.control
save v(outp) v(outn)
tran 1n {STOP:.4g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(outp) v(outn)
.endc"""
    deck = dac_deck(corner, f"isi: pattern {image} through the tap register", image, body, reset_state=True)
    run(corner, name, deck, minutes=30)
    columns = table(corner, f"{name}.txt")
    return window_mean(columns["time"], columns["v(outp)"] - columns["v(outn)"])


def main(check):
    corner = Corner()
    alternate = pattern_mean(corner, "p0101", RELTOL)
    if check == "main":
        paired = pattern_mean(corner, "p0011", RELTOL)
        print(f"diff_pct = {isi_diff_pct(alternate, paired):.5f}")
        print(f"mean_0101_uv = {alternate * 1e6:.2f}")
        print(f"mean_0011_uv = {paired * 1e6:.2f}")
    elif check == "null":
        print(f"null_uv = {mean_difference_uv(pattern_mean(corner, 'p1010', RELTOL), alternate):.2f}")
    elif check == "reltol":
        print(f"reltol_uv = {mean_difference_uv(pattern_mean(corner, 'p0101', RELTOL / 10), alternate):.2f}")
    elif check == "half":
        # The drivers lose the pulse's share of the full scale, which no DC solution
        # sees, so the step is held against the clocked full scale of all ones and zeros.
        three = pattern_mean(corner, "p0111", RELTOL)
        clocked = (pattern_mean(corner, "p1111", RELTOL) - pattern_mean(corner, "p0000", RELTOL)) / 2
        print(f"half_scale_error_pct = {half_scale_error_pct(three, alternate, clocked):.4f}")
        print(f"clocked_full_scale_v = {clocked:.6f}")
        print(f"clocked_ratio = {clocked / static_full_scale(corner):.5f}")
    else:
        raise SystemExit(f"error: unknown check {check!r}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "main")
