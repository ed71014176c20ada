import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from furtapstim.fit import inband_sndr_db  # noqa: E402
from furtapstim.show import tone_fit  # noqa: E402

fit = tone_fit(Path(os.environ["SIGNOFF_DIR"]) / "tone.txt", float(os.environ["SIGNOFF_VDD"]))
print(f"sndr_db = {inband_sndr_db(fit):.2f}")
print(f"tone_gain_error_pct = {fit.gain_error_pct():.3f}")
print(f"tone_pole_ns = {fit.tau * 10:.2f}")
print(f"tone_delay_ns = {(fit.delay + fit.shift) * 10:.2f}")
