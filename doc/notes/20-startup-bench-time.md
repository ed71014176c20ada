# Run time of the start-up bench

One corner of the start-up bench ran its three starts (3, 3 and 4 us) with `tran 1n`, which also capped the step at 1 ns. We timed the zero start at tt with the whole DAC and its logic, on a shared machine.

| Setting | Points, first 1.5 us | Points, 3 us | Time, 3 us |
|---|---|---|---|
| `tran 1n`, step capped at 1 ns | 2145 | | 107 s for 1.5 us |
| `tran 10n`, capped at 2 ns | 1547 | 5311 | 438 s |
| `tran 10n`, capped at 5 ns | 1073 | 5094 | 447 s |
| as above, `method=gear` | | 9302 | 602 s |
| capped at 5 ns, `bypass=1` | | 5345 | 268 s |

While reset holds the taps (to 1.5 us) the cap sets the step, and a coarser cap saves half of the points. Once the modulator runs, the step no longer depends on the cap. Each cycle then takes about 27 points, half of them in a cluster of 10 to 50 ps steps where the bridge outputs ramp and the tap buffers switch, and the rest where the switches move the TIA. The running part is 80% of the points of a start, so the coarser cap saves only about 20% of a corner.

Gear integration doubled the points. Device bypass kept the point count and cut the cost of a point by 40%, because about 370 of the 850 MOSFETs do not move during the run, but it is not used. The bus and ibtia figures are read on a 50 pF node that creeps by microvolts a step, which is the case where bypass drops charge (note 17).

The outputs-at-VDD start at ff then failed in its first picosecond (note 21). The bench keeps up to 200 Newton iterations a point (`itl4=200`) from those attempts. A first step of 0.1 ps (`tran 1p`) did not rescue ff either, tripled the points of a start with small cheap steps and cost 5% of run time, so it was dropped. The figures at tt and ss were the same to the last printed digit with both first steps.

Holding reset until 1 us before the measurement, so that the modulator runs only for the last 100 cycles, saved 13% of the zero start (453 s against 519 s) and moved its common mode by 2 uV. That is too little to justify a change of stimulus, and the reset time stays at 1.5 us.

The bench now uses `tran 10n` with a 5 ns cap (half a clock period, so every half of the clock is sampled while the taps are held). The measurement points, the reset time and the three starts are unchanged. On the shared machine one corner still takes about 25 CPU-minutes (the zero and outputs-at-VDD starts about 7 minutes each, the late start 11), because 550 of its 1000 simulated cycles run the modulator.
