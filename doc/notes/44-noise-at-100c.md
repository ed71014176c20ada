# In-band noise over 20 uV at 100 C

The noise row holds at both ends of the supply (1.62, 1.98 V) and of the temperature (0, 100 C) at each corner, twelve points. With the first stage of note 05 it read 21.48 uV at slow (ss, high R and C) with 1.62 V and 100 C and 20.53 uV at tt with 100 C, against 20 uV.

## Why the bench passed

- `noise ... dec 20 1k 390k` ends at its last grid point, 354.8 kHz, and ngspice integrates only between the points of its sweep, so the figure covered 1 kHz to 354.8 kHz and read low: a white density keeps 91% of its power, 95.4% of its rms, on that band. The model's block run used the same kind of sweep.
- The row ran only at the three corners, and none of them is 100 C with typical or high resistors.

Fix of the bench: the bench and the model's block run sweep linearly, 1 kHz apart, with their last point on the band's edge (python/furtapstim/noiseband.py). tests/test_noiseband.py runs each sweep on a 10 kohm resistor, whose white noise over the band is known, and shows that the decade sweep fails the same check. With that bench the row failed at slow and tt at 100 C before any circuit change.

## Cause

At slow, 1.62 V, 100 C, near full scale, the output noise power of 461 uV^2 was shared as:

| Source | uV rms | Share |
|---|---|---|
| TIA first-stage NMOS loads, both | 11.5 | 29% (thermal 23%, flicker 5%) |
| TIA input pair, both | 8.8 | 17% (thermal 10%, flicker 7%) |
| R_c, both | 8.2 | 15% |
| R_f, both | 6.7 | 10% |
| Array unit sources and cascodes | 11.3 | 28% |
| Bias, first-stage common-mode resistors and the rest | 3.4 | 3% |

The loads had a larger gm than the pair (4.0 against 3.7 mS at twice the current, below), so they gave more noise than the pair itself. The op-amp's input noise reaches the output through the noise gain 1 + R_f/R_c = 2.5.

## Attempt 1: first stage at twice the current and width (kept)

The tail (2560/1), the pair (768/1 each) and the loads (320/2 each) doubled together, so every device keeps its current density and gate voltages and the second stage, which mirrors the loads, keeps its current. Each of the first stage's noise terms falls by half: thermal with the pair's gm, the loads' flicker with their doubled gate area. The Miller capacitors went from 10 to 20 pF to keep the unity-gain frequency at the doubled gm.

`signoff sim signoff/furtapstim.toml noise stability` on the schematic netlists with the extracted array: the noise row reads at most 18.95 uV (slow, 1.62 V, 100 C), 17.82 uV at tt and 16.56 uV at fast, both at 1.62 V and 100 C. The differential phase margin rose to 72.8, 75.5 and 69.5 deg at tt, slow and fast (68.7, 69.7 and 68.5 before), and the common-mode one reads 93.1, 99.9 and 85.8 deg. The TIA's headroom row stays at 71 mV at slow. The first stage's tail went from 345 to 690 uA at tt.

A lower-power path, longer loads at the old current with the second stage shrunk to match, was not tried: the smaller second-stage gm would have moved the non-dominant pole down and cost phase margin.

## Outcome

In the CI run of 2026-12-22 on a clean clone of 0dfab34 every row of the specification is met; signoff failed there only because the noise row still stood in signoff/pending, which the next commit emptied of it. The noise row reads at most 17.8, 18.9 and 16.6 uV at tt, slow and fast, each at 100 C and 1.62 V, and at most 16.0 uV at 0 C. The power at tt rose from 2.89 to 3.51 mW against 4 mW. The full-scale codes stayed at 26, 12 and 43 (error after trim -0.224, -0.275 and -0.097%), the start-up error reads at most 2.12 mV, the tone 82.6 dB, and the model's worst SNDR over 20 seeds 76.1, 76.6 and 77.6 dB. `make crossings` on 7cc62a1 met every row, with the differential phase margin at least 62.0 deg (ss with low R and C, 64.1 before).
