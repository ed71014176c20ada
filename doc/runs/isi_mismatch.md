# ISI under mismatch

The isi bench runs the whole DAC with its stimulus logic through patterns 0101 and 0011 and reads the difference of their mean outputs, which the specification holds to 0.02% FS. Here it runs with 20 mismatch samples at tt and 6 at slow and fast, and the model bench runs at samples 1 and 2 of each corner. fts_bias, fts_drivers and fts_tia are simulated from their schematics and fts_array from its merged extraction, as in signoff/furtapstim.toml.

Written by `make isi-mismatch` from the run folders of `signoff run sweeps/isi_mismatch.toml -j 4`, started 2026-12-21 19:53 UTC on 65aa6da-dirty: 64.5 minutes, 256.6 CPU-minutes.
Verdict: SIGNOFF PASS isi_mismatch: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

## Transistors

| Corner | Samples | Least (% FS) | Greatest (% FS) | Over the limit | No value |
|---|---|---|---|---|---|
| tt | 20 | 0.00090 | 0.01036 | 0 | 0 |
| slow | 6 | 0.00016 | 0.00911 | 0 | 0 |
| fast | 6 | 0.00421 | 0.01236 | 0 | 0 |

## Model beside the isi bench

Sample k of a row runs with `.option seed=k` and the kit's mismatch models, and a run outside the samples has no mismatch at all, so samples 1 and 2 of the model bench take the seeds of samples 1 and 2 of the isi bench. They do not take the same mismatch. ngspice draws each device's mismatch in the order of the deck: the isi deck places the stimulus fixture's kit buffers and then bias, drivers, array and TIA, while the model's block simulations place bias, array and TIA and then the drivers. At each seed the two columns are independent draws of the same distribution, so only their spreads compare.

| Corner | Seed | Model q (fC) | Model isi_pct (% FS) | Model SNDR (dB) | isi bench diff_pct (% FS) |
|---|---|---|---|---|---|
| tt | 1 | -0.798 | 0.01005 | 77.69 | 0.00463 |
| tt | 2 | -0.230 | 0.00290 | 82.30 | 0.00172 |
| slow | 1 | -0.978 | 0.01377 | 76.67 | 0.00016 |
| slow | 2 | -0.001 | 0.00002 | 83.75 | 0.00324 |
| fast | 1 | -0.906 | 0.01010 | 76.19 | 0.00664 |
| fast | 2 | -0.296 | 0.00331 | 80.44 | 0.00421 |

## Every sample of the isi bench

| Sample | tt | slow | fast |
|---|---|---|---|
| 1 | 0.00463 | 0.00016 | 0.00664 |
| 2 | 0.00172 | 0.00324 | 0.00421 |
| 3 | 0.01036 | 0.00911 | 0.01236 |
| 4 | 0.00779 | 0.00680 | 0.00800 |
| 5 | 0.00632 | 0.00372 | 0.00838 |
| 6 | 0.00450 | 0.00205 | 0.00874 |
| 7 | 0.00285 |  |  |
| 8 | 0.00390 |  |  |
| 9 | 0.00519 |  |  |
| 10 | 0.00090 |  |  |
| 11 | 0.00618 |  |  |
| 12 | 0.00442 |  |  |
| 13 | 0.00966 |  |  |
| 14 | 0.00655 |  |  |
| 15 | 0.00407 |  |  |
| 16 | 0.00742 |  |  |
| 17 | 0.00376 |  |  |
| 18 | 0.00342 |  |  |
| 19 | 0.00216 |  |  |
| 20 | 0.00747 |  |  |

## Runs that gave no value

None.

## Spread at tt

The model bench with its 20 seeds at tt gives the spread to set beside the isi bench's 20 samples (`signoff sim signoff/furtapstim.toml model --corner tt --out build/signoff/isi_mismatch_model_check -j 4`, 2026-12-21, 65aa6da, model with parameters from the schematics and the merged extraction of the array):

| Figure | Model, 20 seeds | isi bench, 20 samples |
|---|---|---|
| 0101 against 0011 (% FS) | 0.00194 to 0.01403 | 0.00090 to 0.01036 |
| q (fC) | -1.108 to 0.155 | |
| SNDR (dB) | 75.87 to 82.63 | |

With the drivers before the return to both-on, the isi bench read 0.0031 to 0.0262% FS over 6 samples at tt (doc/notes/34-mismatch-isi.md). The drivers have changed since, and with them the order of the draws, so samples 1 to 6 here are other draws of the mismatch.
