import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from furtapstim import blocks, ciff, model  # noqa: E402
from furtapstim.agreement import TAPS, tap_words  # noqa: E402
from furtapstim.bench import Corner  # noqa: E402
from furtapstim.weights import stopband_db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "build" / "model"
FULL_SCALE_VPP = 1.0
PATTERN_CYCLES = 400
# The tone's stream comes from the modulator's reference, which the logic bench
# holds bit for bit against the RTL; it costs a tenth of running fts_stim in Icarus.
TONE = ciff.Stimulus(mode="sine", sine_step=16384, sine_amplitude=ciff.sine_amplitude_code(-3.0))  # fs/1024
# One triangle of ramp step 2 lasts exactly 2**16 cycles, so the record is coherent.
# Its own lines above 390.625 kHz come to about 30 uV rms, which the residual ignores.
RAMP = ciff.Stimulus(mode="ramp", ramp_step=2)
LEAD_CYCLES = 2048
ADC_CODES = 4096
MIDDLE_CODES = 64


def pattern_isi_pct(parameters, folder):
    """The model's own 0101 against 0011 figure, for comparison with the isi bench."""
    means = []
    for name, bits in (("p0101", (0, 1, 0, 1)), ("p0011", (0, 0, 1, 1))):
        words = tap_words(np.resize(bits, PATTERN_CYCLES + TAPS - 1))
        quiet = dict(parameters, noise_inband=1e-30)
        _, vmean = model.play(IMAGES / "play.vvp", quiet, words, folder / name)
        means.append(vmean[PATTERN_CYCLES // 2:].mean())
    return 100 * abs(means[0] - means[1]) / FULL_SCALE_VPP


def played(stimulus, parameters, folder, seed):
    """Per-cycle output of the model for 2**16 cycles of a stimulus, after its lead-in."""
    words = ciff.taps(ciff.simulate(stimulus, LEAD_CYCLES + model.RECORD))[LEAD_CYCLES:]
    vout, _ = model.play(IMAGES / "play.vvp", parameters, words, folder, seed=seed)
    return vout


def ramp_residual_lsb(record, period):
    """Out-of-band residual of the ramp, overall and within 64 codes of mid-scale.

    The LSB is the ramp's span over 4096, which trim makes 1.0 V / 4096.
    """
    residual = model.out_of_band_part(record, period)
    level = record - residual
    lsb = (level.max() - level.min()) / ADC_CODES
    middle = np.abs(level - (level.max() + level.min()) / 2) < MIDDLE_CODES * lsb
    return np.sqrt(np.mean(residual ** 2)) / lsb, np.sqrt(np.mean(residual[middle] ** 2)) / lsb


def main():
    corner = Corner()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    parameters, residual, transition = blocks.simulate(corner)
    model.write_parameters(parameters, corner.folder / "model.params")

    vout = played(TONE, parameters, corner.folder / "tone", seed)
    ramp = played(RAMP, parameters, corner.folder / "ramp", seed)
    weights = np.asarray(parameters["tap_on"]) + np.asarray(parameters["tap_off"])

    print(f"sndr_db = {model.sndr_db(vout):.2f}")
    print(f"tone_vpp = {model.tone_vpp(vout):.4f}")
    print(f"stopband_db = {stopband_db(weights):.2f}")
    print(f"oob_residual_mv = {1e3 * model.out_of_band_rms(vout, parameters['period']):.3f}")
    print(f"ramp_oob_residual_mv = {1e3 * model.out_of_band_rms(ramp, parameters['period']):.3f}")
    overall, middle = ramp_residual_lsb(ramp, parameters["period"])
    print(f"ramp_oob_residual_lsb = {overall:.2f}")
    print(f"ramp_mid_residual_lsb = {middle:.2f}")
    print(f"isi_pct = {pattern_isi_pct(parameters, corner.folder):.5f}")
    print(f"transresistance_ohm = {parameters['transresistance']:.2f}")
    print(f"pole_mhz = {parameters['poles'][0] / 1e6:.3f}")
    print(f"second_pole_mhz = {parameters['poles'][1] / 1e6:.2f}")
    print(f"pole_fit_rms = {residual:.4f}")
    print(f"net_charge_fc = {transition * 1e15:.3f}")
    held = np.sum(parameters["charge_00"] - parameters["charge_11"])
    print(f"held_loss_pct = {100 * held / (parameters['period'] * weights.sum()):.3f}")
    print(f"noise_uv = {parameters['noise_inband'] * 1e6:.2f}")


if __name__ == "__main__":
    main()
