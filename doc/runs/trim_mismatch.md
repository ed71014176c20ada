# Sweep trim_mismatch

Written by `make trim-mismatch` from build/signoff/trim_mismatch/spec/values.csv, run of 2026-12-21 on the schematic.
Verdict of `signoff run sweeps/trim_mismatch.toml`: SIGNOFF PASS trim_mismatch: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | tt | slow | fast |
|---|---|---|---|---|
| trim_range_down | % | 20.64 to 20.78 (300) | 20.6 to 20.75 (300) | 20.66 to 20.78 (300) |
| trim_range_up | % | 20.56 to 20.8 (300) | 20.49 to 20.73 (300) | 20.59 to 20.79 (300) |
| trim_step | % | 0.6646 to 0.6784 (300) | 0.6636 to 0.6787 (300) | 0.6639 to 0.676 (300) |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.
