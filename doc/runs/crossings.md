# Sweep crossings

Written by `make crossings` from build/signoff/crossings/spec/values.csv, run of 2026-12-21 on the schematic.
Verdict of `signoff run sweeps/crossings.toml`: SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | slow_cold | fast_hot_low_supply | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| trim_range_down | % | 20.68 | 20.71 | 20.68 | 20.72 |
| trim_range_up | % | 20.62 | 20.67 | 20.62 | 20.7 |
| trim_step | % | 0.6574 | 0.6579 | 0.6574 | 0.6582 |
| bias_headroom | mV | 175.3 | 276.4 | 175.3 | 316.7 |
| array_headroom | mV | 221.5 | 201.2 | 221.5 | 361 |
| driver_skew | ps | 1.67 | 1.2 | 1.67 | 0.56 |
| tia_phase_margin | deg | 66.42 | 70.51 | 64.19 | 74.18 |
| cmfb_phase_margin | deg | 91.4 | 82.83 | 89.49 | 84.96 |
| tia_headroom | mV | 73.32 | 96.11 | 73.14 | 89.25 |
| gain_error | % |  |  | 0.029 | -0.03 |
| gain_error_pretrim | % |  |  | -14.76 | 24.23 |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.
