# Sweep trim_mismatch

Written by `make trim-mismatch` from build/signoff/trim_mismatch/spec/values.csv, run of 2026-12-21 on the schematic.
Verdict of `signoff run sweeps/trim_mismatch.toml`: SIGNOFF PASS trim_mismatch: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | tt | slow | fast |
|---|---|---|---|---|
| trim_range_down | % | 20.64 to 20.79 (300) | 20.6 to 20.76 (300) | 20.65 to 20.79 (300) |
| trim_range_up | % | 20.57 to 20.77 (300) | 20.5 to 20.7 (300) | 20.6 to 20.77 (300) |
| trim_step | % | 0.6633 to 0.6808 (300) | 0.663 to 0.6802 (300) | 0.6623 to 0.6782 (300) |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.
