# Checks of the ISI measurement

The isi bench drives patterns 0101 and 0011 through the tap register of the whole DAC, from the reset state, at reltol 1e-4. It averages the differential output over two whole patterns (8 cycles) after 68 cycles and reports the difference of the two means in percent of the 1.0 Vpp full scale. Three runs check that method at tt:

| Row | Runs | Limit | What a failure means |
|---|---|---|---|
| isi_null | 0101 against 1010, the same pattern one cycle later | 10 uV | the window is not whole patterns, or the start of a pattern has not settled |
| isi_reltol | 0101 at reltol 1e-4 against 1e-5 | 10 uV | the tolerance limits the means |
| isi_half_scale | step from 0101 to 0111 against half of the clocked full scale, from patterns 1111 and 0000 | 0.1% | the means are scaled or signed wrongly |

The checks test the method, which changes only with the bench, so they are not part of CI. They must be run again with `make isi-checks` after any change to benches/isi.py, the stimulus fixture, the stimulus images or the window. The target runs `signoff sim sweeps/isi_checks.toml` at its own tt corner with three runs side by side, and adds one line to the table below for every run, failures included. A failed or unfinished run fails the target.

The known answers of the same arithmetic are unit tests on synthetic records (tests/test_isi_checks.py). An ideal DAC with a 6-cycle output pole and planted edge charges is read through the bench's own window. The null reads 4.5 uV, 0111 reads half of full scale within 0.005%, a swapped output reads 200% and a doubled step 100%, and a planted charge difference reads back within 5%.

## Window

With an output pole of about 6 cycles, the start of a pattern leaves a tail that decays by a factor of e every 6 cycles. On the synthetic DAC:

| Settling cycles | Patterns averaged | Cycles simulated | Null | Mean of 0011 | Half-scale error |
|---|---|---|---|---|---|
| 60 | 10 | 100 | 4.6 uV | -2.3 uV | 0.004% |
| 60 | 4 | 76 | 10.7 uV | -5.3 uV | 0.010% |
| 64 | 4 | 80 | 5.5 uV | -2.7 uV | 0.005% |
| 68 | 2 | 76 | 4.5 uV | -2.2 uV | 0.004% |

A noiseless periodic output gains nothing from more than a few whole patterns, so the bench settles 68 cycles and averages two patterns. That matches the null of the old window (60 and 10) with a quarter fewer cycles.

## Runs

The run of 2026-12-21 03:01 below was at reltol 1e-5, with the reltol check against 1e-6. At 1e-4 the two patterns take about a seventh of the time: at tt, `signoff sim` of the isi bench gave 0.00276% in 3.0 CPU-minutes against 0.0027% at 1e-5 in the CI run of 2026-12-21, and the reltol check gave 0.52 uV for 1e-4 against 1e-5 (`signoff sim sweeps/isi_checks.toml isi_reltol`, work tree of e74651c with the trim decoder moved into fts_stim).

The first run of the present window, on the work tree of 7f5bd30 with fts_bias under rework, gave 6.14 uV, 0.71 uV and 0.0241% in 32 minutes and 73 CPU-minutes. The old window gave 6.3 uV, 0.5 uV and 0.022% in the CI run of 2026-12-20, for 95 CPU-minutes. Each run below was written by `make isi-checks`. Up to the run of 07:37 the half-scale check held the step against half of the static full scale. With the return-to-both-on drivers the pulse takes a share of the full scale that no DC solution sees, so from the run of 19:23 on it holds it against half of the clocked full scale of patterns 1111 and 0000. The commit column is read when a run ends: the run of 19:23 started on 669b642 and simulated its netlists, and the drivers and bias of cb67573 arrived while it ran.

| Date (UTC) | Commit | Null (uV) | Reltol (uV) | Half-scale error (%) | Verdict | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|
| 2026-12-21 03:01 | 7f5bd30-dirty | 6.14 | 0.71 | 0.0241 | met | 32.0 | 73.4 |
| 2026-12-21 07:37 | 16c6245 | 6.18 | 0.52 | 0.0243 | met | 5.0 | 11.7 |
| 2026-12-21 19:23 | 669b642 | 6.34 | 0.3 | 0.0182 | met | 7.8 | 17.7 |
| 2026-12-21 19:47 | ea1eb14 | 6.48 | 0.17 | 0.0162 | met | 11.5 | 26.5 |
