# CI run time with the return-to-both-on drivers

The plan holds one CI run to 110 CPU-minutes on a machine that printed 165.4 for 92eadd7, which is 66 CPU-minutes on the machine of these runs (it printed 99.4 for 92eadd7). With the return-to-both-on drivers the CI run on d46e9ae printed 135.8 CPU-minutes and 19.8 minutes of wall time.

## Where the time goes

A 100-cycle start of the whole DAC, run by hand at tt with `rusage all`, took 25.3 s: 4087 accepted time points (41 a cycle), 17432 Newton iterations, and 18.2 s of the 25.3 in loading the device models, about 1 ms an iteration for some 620 MOSFETs. The stimulus logic in d_cosim cost nothing measurable: the same run with the tap pins from DC sources took as long. The drivers (372 MOSFETs) are the largest block, and every tap's gates move twice in every cycle.

## First attempt (fbb8611)

The fullscale bench took its clocked ratio from a 17-cycle transient of bias, drivers and array instead of a first pair of whole-DAC transients, so it runs the whole DAC twice a corner instead of four times. CI printed 135.8 CPU-minutes.

## Second attempt

- **Model's edge transient.** Three runs of 4.5, 4.5 and 10.5 cycles instead of 41 cycles (note 40): the edges take about 10 s of a model run instead of 21 s.
- **Fullscale.** The two whole-DAC transients fit 80 cycles after the skip of 60 instead of 200. Refitted over their first 80 measured cycles, the records of the CI run on d46e9ae moved the gain by at most 0.004% at the three corners, and the bench at tt then read −0.294% (−0.295% in that run), in 3.3 minutes instead of 7.0.
- **Start-up.** Absolute tolerances of current and charge at ten times the defaults (abstol 1e-11, chgtol 1e-13) cut the 100-cycle start above to 19.7 s. At tt the three starts took 345 s instead of 486 s, the common-mode error moved by 0.03 mV and the bias settling figures by less than 0.001%. The late start at slow, run by hand from the CI run's deck at both settings, moved by 0.11 mV (1.73 against 1.84 mV) and its bias settling figures by less than 0.003%.

Tried and not kept:

- Device bypass (`bypass=1`) on top of those tolerances cut the start to 16.6 s, but the start-up bench's bias settling figures at tt went from 0.39% to 1.8%: bypassed devices froze the slow bias lines. On the model's edges it moved q by 0.19 fC.
- The same tolerances on the fullscale bench's whole-DAC transients moved the gain at tt by 0.39% (−0.68% against −0.29% at code 26), and on the agree bench's ramp at fast the transistors' mean by 0.012% of full scale. On the model's edges, with bypass, the held charges moved by 3.7 fC. None of those benches uses them.
- `method=gear` added time points and took 34 s for the 100-cycle start.

The isi and tone benches were not cut. The isi bench's settings are checked by the runs of `make isi-checks` (95 CPU-minutes), which a change would have to repeat, and the tone needs its 1024 analysed cycles.

## Result

The CI run of 2026-12-21 on a clean clone of b309c19 printed 102.7 CPU-minutes and 16.9 minutes of wall time, against 135.8 and 19.8 on d46e9ae. The runs summed to: model 19.7 minutes (60 runs, 23 s at most), start-up 17.7, tone 14.0, isi 13.7, agree 11.2, fullscale 11.1, flow 7.3, and 3.0 for the rest. The bound here is 66 CPU-minutes, so the run time stays on the pending list. Reaching it would take about a third off every transistor bench, and the largest shares left are set by the rows themselves: 60 model runs, three starts of 3 to 4 us a corner, 1140 tone cycles and the isi bench's checked settings.

The CI run on 87f64f2, with the carry-save loop of fts_stim (doc/notes/43-carry-save-loop.md), printed 175.1 CPU-minutes and 29.2 minutes of wall time, but the machine ran at about half its earlier speed: the 100-cycle start above took 52.5 s and 56.9 s of analysis just after that run, against 25.3 s earlier, and the unchanged drivers bench took 2.4 minutes against 1.2. Its own additions are the flow (12.7 CPU-minutes at the earlier speed, against 7.3) and the unit tests (163 s against 73 s).
