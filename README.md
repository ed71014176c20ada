# furtapstim

furtapstim is an on-die test stimulus DAC for SoCs that carry 12-bit, 100 MHz monitor ADCs. It turns the one-bit stream of a third-order CIFF delta-sigma modulator (OSR 128, 390 kHz band at a 100 MHz clock) into a differential ramp or tone of 1.0 Vpp into 10 pF, so that an ADC's gain, offset and DNL can be tested in place. The reconstruction filter is a 16-tap semi-digital FIR: each stage of the tap register steers a weighted group of cascoded PMOS current cells between the two summing nodes of a fully differential transimpedance amplifier, whose R_f and C_f add one RC pole. It is built in SKY130 for 1.8 V (1.62 to 1.98 V) and 0 to 100 C.

```
           fts_stim (SystemVerilog)
 stimulus --> ramp / sine source --> CIFF modulator --> tap register --+ tap[15:0], settle
 trim[5:0] --> thermometer decoder -------------------------------------|-- trim_on[62:0]
 clk -------------------------------------------------------------------|------------+
                                                                       v            v
                                                   fts_drivers: 16 latch drivers, transparent while clk is low
                                                                       | dp[15:0], dn[15:0]
 iref 10 uA --> fts_bias --vbp, vbc (filtered)--> fts_array: 16 taps, 276 units of 1 uA
 trim_on ----->    |                                 | sump          | sumn
 settle ------>    +--ibtia-->  fts_tia: two-stage Miller TIA, CT CMFB, R_f || C_f, R_c to ground
 vcm ----------------------------> (output common mode)                --> outp, outn, 10 pF each
```

## Results

All figures come from the CI run of 2026-12-21 on a clean clone of ce6b9db (`.ci/run`, which printed 74.7 CPU-minutes and 20.2 minutes of wall time). The DAC's rows (`signoff run signoff/furtapstim.toml`) simulate fts_bias, fts_drivers and fts_tia from their schematics (kit devices with junction areas and estimated wire loads) and the array from the merged extraction of its layout. The array's own row (`signoff run signoff/fts_array.toml`) is from its extraction alone. Noise is a `.noise` estimate. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Full-scale error after trim, whole DAC with its logic | +-0.5% | 0.247% (code 27) | 0.257% (code 13) | 0.216% (code 44) | met, extracted array |
| Full-scale error at the middle code | reported | +3.31% | +14.12% | -7.51% | reported |
| Trim range down, least of 20 mismatch samples | at least 20% | 20.68% | 20.64% | 20.69% | met, extracted array |
| Trim range up, least of 20 mismatch samples | at least 20% | 20.64% | 20.57% | 20.66% | met, extracted array |
| Largest trim step of 20 mismatch samples | at most 0.7% | 0.675% | 0.674% | 0.673% | met, extracted array |
| ISI, 0101 against 0011 | at most 0.02% FS | 0.0066% | 0.0029% | 0.0080% | met, extracted array |
| In-band output noise, 1 kHz to 390 kHz (.noise estimate) | at most 20 uV | 17.2 uV | 17.2 uV | 18.6 uV | met, extracted array |
| TIA differential phase margin | at least 55 deg | 68.6 deg | 69.5 deg | 68.5 deg | met, extracted array |
| CMFB phase margin | at least 50 deg | 87.0 deg | 93.6 deg | 80.3 deg | met, extracted array |
| Start-up common-mode error (zero, outputs high, late inputs) | at most 20 mV | 1.22, 1.22, 1.21 mV | 1.15, 1.15, 1.33 mV | 1.47, 1.47, 1.52 mV | met, extracted array |
| In-band SNDR of the whole DAC, -3 dBFS tone | at least 74 dB | 80.3 dB | | | met, extracted array |
| Power of the analog blocks and drivers | at most 4 mW | 2.58 mW | | | met, extracted array |
| FIR stopband of the drawn array's tap currents (own row) | at least 47.4 dB | 48.39 dB | 48.39 dB | 48.39 dB | met, extracted |
| Model SNDR, agreement, logic bench and flow | see limits | not built | | | pending |

The project's own rows hold the headroom of each block's tightest device (222 mV array, 175 mV bias, 73 mV TIA, all at slow) and the drivers' rise-to-fall skew (1.68 ps at slow against a 4 ps share). In the late start the NMOS gate bus and the TIA's bias are within 0.66% and 0.70% of their final currents 1.5 us after iref at slow. The array's configuration is DRC clean in Magic and KLayout, matches in LVS, and catches its planted layout fault.

On the array's schematic the same tone read 90.8 dB and the ISI 0.0028% at tt (`signoff sim` runs on the work tree before the extraction went in). Runs with parts of the extraction removed trace most of the remaining ISI to the coupling of each drain track to its own tap's dp line (doc/notes/31-switch-gate-coupling.md).

Outside CI, the crossings (doc/runs/crossings.md), the 300-sample trim run (doc/runs/trim_mismatch.md) and the checks of the ISI measurement (doc/isi_checks.md) all met their rows, on the array's schematic.

![Tone](doc/tone.png)

The model, the logic bench and reset test, the OpenROAD flow and their faults are not built yet. They are listed in [signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages (`make setup`), builds the netlists, the drawn array and its extraction and the stimulus images, runs the whole DAC with its logic at typical for a -3 dBFS tone, prints SNDR and power, and writes `build/demo/tone.png`; the tone run takes about 12 minutes on one core and says so before it starts |
| `make test` | installs the Python packages, builds everything and runs the unit tests of the measurements, the merging script, the modulator reference and the RTL |

`make setup` is the one install step, shared with CI: it installs numpy, pytest and matplotlib with pip. The rest must be on the machine: the SKY130 PDK under `PDK_ROOT`, xschem, Magic, ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, and `signoff`, the sign-off command that the project needs. `make` stops with a clear error when one is missing. CI (`.ci/run`) runs `make test`, then `signoff run` on every configuration in signoff/, and prints the pending list, its CPU-minutes and its wall time. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Sweeps that are too long for CI are make targets whose results are written to doc/, failures included:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors, with fullscale at the two passive crossings | doc/runs/crossings.md |
| `make trim-mismatch` | the trim bench with 300 mismatch samples at each corner | doc/runs/trim_mismatch.md |
| `make isi-checks` | the checks of the ISI measurement (null, reltol, half scale) at tt | doc/isi_checks.md |
| `make layout-plot` | the picture of the drawn array | doc/fts_array_layout.png |
| `make flow`, `make flow-plot` | the stock OpenROAD flow of fts_stim by itself, and the picture of its routed design | build/flow, doc/fts_stim_routed.png |
| `make plots` | the datasheet's curves from the last `signoff run` | doc/*.png |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply of the macro and its drivers |
| iref | in | 10 uA reference current, pushed into the pin |
| trim_on[62:0] | in | full-scale trim lines from fts_stim, unit k on while line k is high, steps of 0.65% |
| settle | in | bypasses the bias filter while high (from fts_stim) |
| clk | in | 100 MHz clock; the switches move on its falling edge |
| tap[15:0] | in | tap register of fts_stim, tap[0] newest |
| vcm | in | output common-mode reference, 0.9 V |
| outp, outn | out | differential output, 1.0 Vpp at full scale into 10 pF each |

fts_stim takes clk, rst_n, mode (DC, ramp, sine or pattern), the stimulus settings and the 6-bit trim code, and gives tap[15:0], settle and trim_on[62:0]. trim_on is decoded from the trim pins by gates alone, so the bias holds its code from power-up. Settle is high for 2^14 cycles after reset and again for 2^14 cycles after every trim change, so a trim search must wait for settle to fall before it reads the full scale.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols of fts_bias, fts_array, fts_drivers and fts_tia |
| spice/ | fts_dac, the macro that joins them |
| layout/ | fts_array.tcl, the Magic script that draws the unit array, and its plot script |
| rtl/ | fts_stim and its modules |
| model/ | fts_dac_model, the real-number model, and its two tops (a recorded tap stream, and a tone from fts_stim) |
| tb/ | the logic bench and the reset test in Icarus |
| flow/ | the stock OpenROAD flow of fts_stim on sky130hd, its timing script and its picture |
| python/furtapstim/ | tap weights, modulator reference, fits, extraction merging, the model's block simulations, the flow's report reading and other measurements |
| benches/ | ngspice decks and command benches |
| signoff/ | configurations of the DAC and of the drawn array, the copies of the locked limits, pending list |
| sweeps/ | configurations of the runs outside CI |
| doc/ | datasheet, design review table, sweep records, notes on design failures |
| tests/ | unit tests, planted faults, cases written here and fixtures from elsewhere |

## Bench times

Wall times of each run in the CI run of 2026-12-21 on a clean clone of ce6b9db, one run on one core of an 8-core machine that ran every bench side by side. The whole run took 74.7 CPU-minutes and 20.2 minutes of wall time, against 150 and 30, and the DAC's configuration took 18.3 minutes of it. A second clean-clone run on 5b0d1a5, after a refactor of the bench code, gave the same figures in 91.6 CPU-minutes and 22.3 minutes, so the cost moves by about a fifth with the machine's load.

| Bench | Runs | Longest run | What one run simulates |
|---|---|---|---|
| tone | 1 | 13.9 min | 1140 cycles of the whole DAC with its logic |
| startup | 3 | 7.5 min | three whole-DAC starts of 3 to 4 us with the stimulus in reset, and two DC points |
| fullscale | 3 | 7.1 min | 64 DC points, two static points, two 262-cycle whole-DAC transients |
| isi | 3 | 3.8 min | two 77-cycle whole-DAC transients at reltol 1e-4 |
| drivers | 3 | 0.6 min | 6 cycles of drivers, array and bias at a 10 ps step |
| noise, stability, array_dc | 3 each | 0.1 min | `.noise`, AC and DC points |
| trim | 63 | 0.1 min | bias and array, 64 DC points |
| fts_array (DRC, LVS, extraction, row, fault) | 1 | 1.6 min | the drawn array's configuration |

Most of the cut from the first cut's 404 CPU-minutes came from fts_bias: its trim decoder moved into fts_stim, which took 238 static MOSFETs out of every whole-DAC transient, and each cycle now costs about 30% less. The isi bench runs at reltol 1e-4, which its reltol check holds within 0.52 uV of 1e-5, and the start-up runs keep the stimulus in reset, so the array does not switch.
