# Sweep crossings

Written by `make crossings` from build/signoff/crossings/spec/values.csv, run of 2026-12-22 on 7cc62a1, on the schematics of bias, drivers and TIA and the merged extraction of the array.
The run took 3.3 minutes, 8.4 CPU-minutes.
Verdict of `signoff run sweeps/crossings.toml`: SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | slow_cold | fast_hot_low_supply | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| trim_range_down | % | 20.28 | 20.31 | 20.28 | 20.32 |
| trim_range_up | % | 20.21 | 20.28 | 20.21 | 20.3 |
| trim_step | % | 0.6446 | 0.6452 | 0.6446 | 0.6457 |
| bias_headroom | mV | 169.6 | 269.7 | 169.6 | 321.4 |
| array_headroom | mV | 216.6 | 199.4 | 216.6 | 355.3 |
| driver_skew | ps | 0.78 | 0.58 | 0.78 | 0.39 |
| rz_start_margin | ps | 136.6 | 77.98 | 136.7 | 46.82 |
| rz_end_margin | ps | 263.7 | 304.9 | 198.8 | 500 |
| rz_length | ns | 0.5754 | 0.5135 | 0.5106 | 0.6516 |
| tia_phase_margin | deg | 68.49 | 73.89 | 62.04 | 82.36 |
| cmfb_phase_margin | deg | 97.41 | 88.24 | 95.32 | 90.79 |
| tia_headroom | mV | 71.13 | 93.38 | 70.96 | 86.5 |
| gain_error | % |  |  | -0.095 | -0.121 |
| gain_error_pretrim | % |  |  | -13.67 | 23.36 |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.

signoff's netlist column reads schematic because bias, drivers and TIA come from their schematics; every bench that holds the array ran its merged extraction. This run has the TIA's first stage at twice the current and width (doc/notes/44-noise-at-100c.md). At the two passive crossings the gain error after trim is -0.095% at ss_low_rc and -0.121% at ff_high_rc, 0.405 and 0.379 points inside ±0.5%. The pre-trim error of the clocked full scale is -13.67% at ss_low_rc (code 56) and +23.36% at ff_high_rc (code 2), 3.33 and 2.44 points inside the trim's reach of -17.0% to +25.8%. With the base of 123 units the trim rows of this run give a reach of -16.82% at ss_low_rc and +25.51% at ff_high_rc, which leaves 3.15 and 2.15 points. The crossings have no noise row; the noise row itself runs at both ends of supply and temperature at each corner.
