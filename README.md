# furtapstim

furtapstim is an on-die test stimulus DAC for SoCs that carry 12-bit, 100 MHz monitor ADCs. It turns the one-bit stream of a third-order CIFF delta-sigma modulator (OSR 128, 390 kHz band at a 100 MHz clock) into a differential ramp or tone of 1.0 Vpp into 10 pF, so that an ADC's gain, offset and DNL can be tested in place. The reconstruction filter is a 16-tap semi-digital FIR: each stage of the tap register steers a weighted group of cascoded PMOS current cells between the two summing nodes of a fully differential transimpedance amplifier, whose R_f and C_f add one RC pole. It is built in SKY130 for 1.8 V (1.62 to 1.98 V) and 0 to 100 C.

```
           fts_stim (SystemVerilog)
 stimulus --> ramp / sine source --> CIFF modulator --> tap register --+ tap[15:0], settle
 trim[5:0] --> thermometer decoder -------------------------------------|-- trim_on[62:0]
 clk -------------------------------------------------------------------|------------+
                                                                       v            v
                                                   fts_drivers: 16 latch drivers, transparent while clk is low,
                                                   both switches of every tap on for 0.57 ns at each falling edge
                                                                       | dp[15:0], dn[15:0]
 iref 10 uA --> fts_bias --vbp, vbc (filtered)--> fts_array: 16 taps, 276 units of 1 uA
 trim_on ----->    |                                 | sump          | sumn
 settle ------>    +--ibtia-->  fts_tia: two-stage Miller TIA, CT CMFB, R_f || C_f, R_c to ground
                   +--ibrz--> fts_drivers (pulse timer)
 vcm ----------------------------> (output common mode)                --> outp, outn, 10 pF each
```

## Results

All figures come from the CI run of 2026-12-21 on a clean clone of b33c0ce (`.ci/run`, which printed 108.9 CPU-minutes and 16.2 minutes of wall time; see below). Every figure is the same as in the CI runs on fdeca99 and 92eadd7. The DAC's rows (`signoff run signoff/furtapstim.toml`) simulate fts_bias, fts_drivers and fts_tia from their schematics (kit devices with junction areas and estimated wire loads) and the array from the merged extraction of its layout. The model's rows come from fts_dac_model with parameters from block simulations of those same netlists at each corner and mismatch seed. The array's own row (`signoff run signoff/fts_array.toml`) is from its extraction alone. Noise is a `.noise` estimate. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). The last line of the DAC's run is SIGNOFF OPEN: the two rows that fail are on the pending list.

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
| In-band SNDR of the whole DAC, -3 dBFS tone | at least 74 dB | 79.7 dB | | | met, extracted array |
| Power of the analog blocks and drivers | at most 4 mW | 2.58 mW | | | met, extracted array |
| SNDR, -3 dBFS tone, worst of 20 mismatch seeds | at least 74 dB | 68.3 dB | 66.2 dB | 70.8 dB | not met, model (pending) |
| SNDR stretch, worst of 20 seeds | at least 80 dB | 68.3 dB | 66.2 dB | 70.8 dB | stretch, model |
| FIR stopband of the measured tap currents, worst of 20 seeds | at least 50 dB | 47.02 dB | 46.99 dB | 47.13 dB | stretch, model |
| Model against transistors, mean over a 200-cycle ramp | at most 0.5% FS | 0.094% | 0.141% | 0.055% | met, model and extracted array |
| Logic bench failures | 0 | 0 | | | met, Icarus |
| Unknown outputs after reset | 0 | 0 | | | met, Icarus |
| Violations of the routed fts_stim | 0 | 0 | | | met, OpenROAD |
| Setup slack, worst of ss_100C_1v60 and ss_n40C_1v60, 5% derate | at least 0 | -13.95 ns | | | not met (pending) |
| Hold slack, worst of ff_n40C_1v95 and ff_100C_1v95, 5% derate | at least 0 | 0.14 ns | | | met, OpenROAD |
| FIR stopband of the drawn array's tap currents (own row) | at least 47.4 dB | 48.39 dB | 48.39 dB | 48.39 dB | met, extracted |

The project's own rows hold the headroom of each block's tightest device (222 mV array, 175 mV bias, 73 mV TIA, all at slow) and the drivers' rise-to-fall skew (1.68 ps at slow against a 4 ps share). The array's configuration is DRC clean in Magic and KLayout, matches in LVS, and catches its planted layout fault. The three planted faults of the DAC's configuration (the TIA's Miller capacitors, the TIA's first-stage loads, a shift in the modulator) are all caught.

Two rows are not met, each after three recorded attempts:

- **Model SNDR under mismatch.** Threshold mismatch between the two switches of a tap moves their common node c at every edge, so each pulse leaves a net charge of 2 C_c dV_c whatever its direction. Without mismatch the model reads 82.5 dB at tt, and with it 66 to 84 dB. The isi bench on transistors with 6 mismatch samples confirms the effect (0.0031 to 0.0262% FS against 0.0066% without mismatch). Driver edges, switch width and the switch's body tie were tried (doc/notes/34-mismatch-isi.md). Constant-rate switching would remove it and was not attempted.
- **Setup slack of fts_stim at ss_n40C_1v60.** The stock flow maps every adder to a ripple chain of full adders of 1.0 to 1.35 ns each at that library. Prefix adders with a quantizer on truncated states reached -1.07 ns (and +0.30 ns at ss_100C_1v60) but were not merged, because their flow and simulation cost would take CI further past its budget (doc/notes/35-flow-setup.md).

On the array's schematic the tone read 90.8 dB and the ISI 0.0028% at tt (`signoff sim` runs before the extraction went in). Outside CI, the crossings (doc/runs/crossings.md), the 300-sample trim run (doc/runs/trim_mismatch.md) and the checks of the ISI measurement (doc/isi_checks.md) all met their rows, on the array's schematic, and the checks of the model's block simulations are in doc/runs/model_checks.md. The datasheet (doc/datasheet.md) has the ports, the operation, the model and every row with its source.

![Tone](doc/tone.png)

![Model tone](doc/tone_model.png)

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages (`make setup`), builds the netlists, the drawn array and its extraction and the stimulus images, runs the whole DAC with its logic at typical for a -3 dBFS tone, prints SNDR and power, and writes `build/demo/tone.png`; the tone run takes about 12 minutes on one core and says so before it starts |
| `make test` | installs the Python packages, builds everything and runs the unit tests of the measurements, the merging script, the modulator reference, the RTL, the model, the logic bench's reading and the flow's report reading |

`make setup` is the one install step, shared with CI: it installs numpy, pytest and matplotlib with pip. The rest must be on the machine: the SKY130 PDK under `PDK_ROOT`, xschem, Magic, ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) with its Yosys and OpenROAD, and `signoff`, the sign-off command that the project needs. `make` stops with a clear error when one is missing. CI (`.ci/run`) runs `make test`, then `signoff run` on every configuration in signoff/, and prints the pending list, its CPU-minutes and its wall time. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Sweeps that are too long for CI are make targets whose results are written to doc/, failures included:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors, with fullscale at the two passive crossings | doc/runs/crossings.md |
| `make trim-mismatch` | the trim bench with 300 mismatch samples at each corner | doc/runs/trim_mismatch.md |
| `make isi-checks` | the checks of the ISI measurement (null, reltol, half scale) at tt | doc/isi_checks.md |
| `make isi-mismatch` | the isi bench with 20 mismatch samples at tt and 6 at slow and fast, and the model bench at two seeds of each corner | doc/runs/isi_mismatch.md |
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
| python/furtapstim/ | tap weights, modulator reference, fits, extraction merging, the model's block simulations, the flow's report reading, the bench times of a run and other measurements |
| benches/ | ngspice decks and command benches |
| signoff/ | configurations of the DAC and of the drawn array, the copies of the locked limits, pending list |
| sweeps/ | configurations of the runs outside CI |
| doc/ | datasheet, design review table, sweep records, notes on design failures |
| tests/ | unit tests, planted faults, cases written here and fixtures from elsewhere |

## Bench times

`.ci/run` prints its CPU-minutes and wall time, and after each configuration the wall time of every run from the run folders (`python3 -m furtapstim.runtimes build/signoff/NAME/spec`). The table below is from the CI run of 2026-12-21 on a clean clone of b33c0ce, on an 8-core machine that ran one run a core (the flow on two threads). The whole run took 108.9 CPU-minutes and 16.2 minutes of wall time, against the 150 and 30 that CI must keep. The runs add up to 104.7 minutes, the flow used 13.7 CPU-minutes, and the build and the unit tests took about 2 minutes.

| Bench | Runs | Sum of runs | Longest run | What one run simulates |
|---|---|---|---|---|
| model | 60 | 22.6 min | 28 s | DC sweep, AC and `.noise` of bias, array and TIA, a 28-cycle edge transient with the drivers, and 2^16 cycles of fts_dac_model |
| startup | 3 | 18.7 min | 6.4 min | three whole-DAC starts of 3 to 4 us with the stimulus in reset, and two DC points |
| fullscale | 3 | 16.3 min | 5.9 min | 64 DC points, two static points, two 262-cycle whole-DAC transients |
| tone | 1 | 13.1 min | 13.1 min | 1140 cycles of the whole DAC with its logic |
| isi | 3 | 12.3 min | 4.2 min | two 77-cycle whole-DAC transients at reltol 1e-4 |
| agree | 3 | 9.7 min | 3.6 min | the model's block simulations and a 262-cycle whole-DAC ramp |
| flow | 1 | 8.5 min (13.7 CPU-minutes) | 8.5 min | the stock OpenROAD flow of fts_stim and its timing at four libraries |
| trim | 63 | 1.8 min | 2 s | bias and array, 64 DC points |
| drivers | 3 | 1.2 min | 25 s | 6 cycles of drivers, array and bias at a 10 ps step |
| noise, logic, stability, array_dc | 10 | 32 s | 10 s | `.noise`, the logic bench and reset test in Icarus, AC and DC points |
| fts_array | 3 | 31 s | 10 s | the array_fir bench of the drawn array's configuration, whose DRC, LVS, extraction, row and fault took 54 s in all |

The model's 60 runs took 22.6 s on average, against the 30 s that the plan allows a run, and one run at tt alone took 18 s (11 s of it in the edge transient, 4 s in the static run, 2 s in fts_dac_model).

The locked rows now list the longest benches first, and signoff starts the runs in that order, so the tone starts at once and the wall time fell from 19.3 to 16.2 minutes. A clean-clone CI run of 92eadd7 on the same machine, with the rows in their old order, printed 99.4 CPU-minutes and 19.3 minutes of wall time, and every figure of the two runs is the same. The new order runs the heavy whole-DAC transients side by side, and the runs took 14% longer in all (104.7 minutes against 92.1), so the CPU time rose from 99.4 to 108.9 minutes.

92eadd7 printed 165.4 CPU-minutes on the machine of the previous CI runs, and 280.2 on one whose cores were about 1.7 times slower. The plan therefore holds a run to 110 CPU-minutes on a machine that prints 165 for 92eadd7, which is 66 CPU-minutes on this one. That bound is not met yet and stands in signoff/pending as `ci_budget`. The benches are cut together with the return-to-both-on drivers, which change the cost of every whole-DAC transient.
