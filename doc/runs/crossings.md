# Sweep crossings

Written by `make crossings` from build/signoff/crossings/spec/values.csv, run of 2026-12-21 on the schematic.
Verdict of `signoff run sweeps/crossings.toml`: SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | slow_cold | fast_hot_low_supply | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| trim_range_down | % | 20.68 | 20.71 | 20.68 | 20.72 |
| trim_range_up | % | 20.61 | 20.67 | 20.61 | 20.69 |
| trim_step | % | 0.6606 | 0.6581 | 0.6606 | 0.6584 |
| bias_headroom | mV | 175.3 | 276.4 | 175.3 | 316.7 |
| array_headroom | mV | 221.5 | 201.2 | 221.5 | 361 |
| driver_skew | ps | 1.67 | 1.2 | 1.67 | 0.56 |
| tia_phase_margin | deg | 66.48 | 70.58 | 64.25 | 74.25 |
| cmfb_phase_margin | deg | 91.47 | 82.88 | 89.55 | 85.01 |
| tia_headroom | mV | 73.32 | 96.11 | 73.14 | 89.25 |
| gain_error | % |  |  | 0.028 | -0.023 |
| gain_error_pretrim | % |  |  | -14.76 | 24.23 |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.
