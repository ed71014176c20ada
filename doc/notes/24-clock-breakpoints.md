# Cost of a whole-DAC cycle

A whole-DAC transient took about 2.2 s of CPU a clock cycle at reltol 1e-3 on a loaded machine, and 8.4 s at reltol 1e-5, against a budget that allows about a third of that. Short runs of 30 cycles at tt gave these counts:

| Run | Points a cycle | Rejected | Newton iterations a cycle | Transient CPU a cycle |
|---|---|---|---|---|
| DC code, pulse clock, reltol 1e-3 | 61 | 16% | 296 | 2.23 s |
| same, smooth clock | 26 | 32% | 252 | 1.72 s |
| same, method=gear | 77 | 19% | 366 | 2.63 s |
| pattern 0101, pulse clock, reltol 1e-5 | 245 | 24% | 1126 | 8.43 s |
| same, smooth clock | 242 | 27% | 1230 | 8.97 s |
| same, maximum step 10 ns instead of 1 ns | 243 | 27% | 1246 | 9.08 s |
| no logic, taps and clock still | 3 | 0 | 8 | 0.06 s |
| no logic, smooth clock only | 10 | 33% | 91 | 0.62 s |
| no logic, smooth clock and toggling taps | 27 | 30% | 261 | 1.82 s |

Every Newton iteration costs about 7.3 ms (the device evaluations, 80% of the time), so the time follows the iterations, not the points: 37 ms an accepted point with the pulse clock, 66 ms with the smooth one.

The pulse source of the clock puts four breakpoints in every cycle, and each one restarts the integration with a step of 10 ps. A smooth square wave (a tanh of a sine, edges of about 0.2 ns ahead of the kit buffer) removes them and more than halves the points at reltol 1e-3, while the time falls by only a fifth, because most of the work is Newton iterations at the edges. At reltol 1e-5 the local truncation error sets the step, and the smooth clock saves nothing. Gear integration took more points than the trapezoidal rule. Raising itl4 from 10 to 30 changed neither the iterations nor the rejected points at either tolerance, so the rejections come from the truncation error, not from Newton solutions that failed.

The smooth clock was tried in the tone run and failed it. The in-band SNDR fell from 90.7 dB to 70.3 dB, with a broadband residual of 0.74 mV rms, and in 3 of 1140 cycles the tap read at the sampling instant was mid-rail. Without breakpoints the truncation tolerance at reltol 1e-3 (7 times 1e-3 of the charge plus 10 fC) is larger than the whole charge of a 20 fF clock or tap net, so ngspice can step across an edge, and the instant at which the switches move then changes from cycle to cycle.

Fix: the pulse clock stays. The taps are now read 7.5 ns after the rising edge instead of 2.5 ns, far from their own edges, which gives the same tone figures on the pulse-clock record (90.69 dB).

About a third of the work at each cycle follows from the clock alone (the 16 latches and the clock buffer), the rest from the switching of the taps into the array and the TIA. The logic and its bridges cost nothing measurable. Each device evaluation costs the same whether it switches or not, so the static trim decoder in fts_bias adds its share to every iteration.
