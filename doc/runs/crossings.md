# Sweep crossings

Written by `make crossings` from build/signoff/crossings/spec/values.csv, run of 2026-12-21 on 4b2f2f4, on the schematics of bias, drivers and TIA and the merged extraction of the array.
The run took 6.3 minutes, 13.4 CPU-minutes.
Verdict of `signoff run sweeps/crossings.toml`: SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | slow_cold | fast_hot_low_supply | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| trim_range_down | % | 20.55 | 20.58 | 20.55 | 20.59 |
| trim_range_up | % | 20.48 | 20.54 | 20.48 | 20.57 |
| trim_step | % | 0.6531 | 0.6537 | 0.6531 | 0.654 |
| bias_headroom | mV | 171.1 | 271.4 | 171.1 | 319.1 |
| array_headroom | mV | 218.6 | 200 | 218.6 | 357.6 |
| driver_skew | ps | 0.81 | 0.58 | 0.9 | 0.38 |
| rz_start_margin | ps | 136.8 | 78.06 | 137 | 46.83 |
| rz_end_margin | ps | 118.2 | 185.3 | 65.13 | 354.8 |
| rz_length | ns | 0.4301 | 0.394 | 0.3772 | 0.5064 |
| tia_phase_margin | deg | 66.44 | 70.41 | 64.09 | 74.19 |
| cmfb_phase_margin | deg | 90.97 | 82.51 | 89.05 | 84.69 |
| tia_headroom | mV | 71.13 | 93.37 | 70.95 | 86.5 |
| gain_error | % |  |  | -0.174 | -0.001 |
| gain_error_pretrim | % |  |  | -12.92 | 23.89 |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.

signoff's netlist column reads schematic because bias, drivers and TIA come from their schematics; every bench that holds the array ran its merged extraction. At the two passive crossings the gain error after trim is -0.174% at ss_low_rc and -0.001% at ff_high_rc, 0.326 and 0.499 points inside ±0.5%. The pre-trim error of the clocked full scale is -12.92% at ss_low_rc (code 54) and +23.89% at ff_high_rc (code 2), 4.08 points inside the trim's reach of -17.0% and 1.91 points inside its reach of +25.8%.
