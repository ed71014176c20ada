import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.fit import fit_record, inband_sndr_db  # noqa: E402
from furtapstim.records import cycle_samples  # noqa: E402
from furtapstim.weights import WEIGHTS  # noqa: E402

ANALYSED, SETTLING = 1024, 100

folder = Path(os.environ["SIGNOFF_DIR"])
samples, bits = cycle_samples(folder / "tone.txt", float(os.environ["SIGNOFF_VDD"]))
first = len(bits) - ANALYSED - SETTLING - (len(WEIGHTS) - 1)
fit = fit_record(samples[first + len(WEIGHTS) - 1:], bits[first:], WEIGHTS, skip=SETTLING)

print(f"sndr_db = {inband_sndr_db(fit):.2f}")
print(f"tone_gain_error_pct = {fit.gain_error_pct():.3f}")
print(f"tone_pole_ns = {fit.tau * 10:.2f}")
print(f"tone_delay_ns = {(fit.delay + fit.shift) * 10:.2f}")
