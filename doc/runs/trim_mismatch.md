# Sweep trim_mismatch

Written by `make trim-mismatch` from build/signoff/trim_mismatch/spec/values.csv, run of 2026-12-21 on 39a4624, on the schematic.
The run took 14.7 minutes, 29.1 CPU-minutes.
Verdict of `signoff run sweeps/trim_mismatch.toml`: SIGNOFF PASS trim_mismatch: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Unit | tt | slow | fast |
|---|---|---|---|---|
| trim_range_down | % | 20.24 to 20.39 (300) | 20.19 to 20.35 (300) | 20.25 to 20.39 (300) |
| trim_range_up | % | 20.19 to 20.37 (300) | 20.11 to 20.3 (300) | 20.21 to 20.37 (300) |
| trim_step | % | 0.6505 to 0.667 (300) | 0.6494 to 0.6672 (300) | 0.6501 to 0.6644 (300) |

Netlist: schematic. A cell with a count gives the least and greatest of that many samples.
