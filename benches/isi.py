import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.bench import Corner, dac_deck, run, static_full_scale, table  # noqa: E402
from furtapstim.fit import isi_diff_pct, periodic_mean  # noqa: E402

PERIOD = 10e-9
START = 60 * PERIOD + 2.5e-9     # whole patterns from the 60th rising edge
PERIODS = 10                     # of four cycles each
STOP = START + PERIODS * 4 * PERIOD + 5e-9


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
    run(corner, name, dac_deck(corner, f"isi: pattern {image} through the tap register", image, body), minutes=30)
    columns = table(corner, f"{name}.txt")
    return periodic_mean(columns["time"], columns["v(outp)"] - columns["v(outn)"], 4 * PERIOD, START, PERIODS)


def main(check):
    corner = Corner()
    alternate = pattern_mean(corner, "p0101", 1e-5)
    if check == "main":
        paired = pattern_mean(corner, "p0011", 1e-5)
        print(f"diff_pct = {isi_diff_pct(alternate, paired):.5f}")
        print(f"mean_0101_uv = {alternate * 1e6:.2f}")
        print(f"mean_0011_uv = {paired * 1e6:.2f}")
    elif check == "null":
        print(f"null_uv = {abs(pattern_mean(corner, 'p1010', 1e-5) - alternate) * 1e6:.2f}")
    elif check == "reltol":
        print(f"reltol_uv = {abs(pattern_mean(corner, 'p0101', 1e-6) - alternate) * 1e6:.2f}")
    elif check == "half":
        three = pattern_mean(corner, "p0111", 1e-5)
        print(f"half_scale_error_pct = {abs((three - alternate) / (0.5 * static_full_scale(corner)) - 1) * 100:.4f}")
    else:
        raise SystemExit(f"error: unknown check {check!r}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "main")
