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

All figures come from the CI run of 2026-12-22 on a clean clone of 0dfab34 (`.ci/run`, which printed 93.6 CPU-minutes and 14.8 minutes of wall time; see below). The CI run on 18f088a, which changed only documents, the noise plot's script and the pending list, read the same figures and ended in SIGNOFF PASS on both configurations, in 113.6 CPU-minutes and 17.4 minutes while the machine ran about a fifth slower (the drivers bench took 1.4 minutes against 1.1). The DAC's rows (`signoff run signoff/furtapstim.toml`) simulate fts_bias, fts_drivers and fts_tia from their schematics (kit devices with junction areas and estimated wire loads) and the array from the merged extraction of its layout. The model's rows come from fts_dac_model with parameters from block simulations of those same netlists at each corner and mismatch seed. The array's own row (`signoff run signoff/fts_array.toml`) is from its extraction alone. Noise is a `.noise` estimate over 1 kHz to 390 kHz, at 0 and 100 C and at 1.62 and 1.98 V at each corner. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). Both configurations end in SIGNOFF PASS: every row of the specification is met.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Full-scale error after trim, whole DAC with its logic, benches' reference | +-0.5% | -0.224% (code 26) | -0.275% (code 12) | -0.097% (code 43) | met, extracted array |
| Full-scale error at the middle code, clocked, benches' reference | reported | +3.44% | +14.03% | -6.99% | reported |
| Trim range down, least of 20 mismatch samples | at least 20% | 20.25% | 20.21% | 20.27% | met, extracted array |
| Trim range up, least of 20 mismatch samples | at least 20% | 20.23% | 20.15% | 20.25% | met, extracted array |
| Largest trim step of 20 mismatch samples | at most 0.7% | 0.663% | 0.664% | 0.661% | met, extracted array |
| ISI, 0101 against 0011 | at most 0.02% FS | 0.0066% | 0.0045% | 0.0072% | met, extracted array |
| In-band output noise, 1 kHz to 390 kHz (.noise estimate), worst of 0 and 100 C and 1.62 and 1.98 V | at most 20 uV | 17.8 uV (100 C, 1.62 V) | 18.9 uV (100 C, 1.62 V) | 16.6 uV (100 C, 1.62 V) | met, extracted array |
| TIA differential phase margin | at least 55 deg | 72.8 deg | 75.5 deg | 69.5 deg | met, extracted array |
| CMFB phase margin | at least 50 deg | 93.1 deg | 99.9 deg | 85.8 deg | met, extracted array |
| Start-up common-mode error (zero, outputs high, late inputs) | at most 20 mV | 1.76, 1.76, 1.70 mV | 1.55, 1.56, 1.77 mV | 2.11, 2.11, 2.12 mV | met, extracted array |
| In-band SNDR of the whole DAC, -3 dBFS tone | at least 74 dB | 82.6 dB | | | met, extracted array |
| Power of the analog blocks and drivers | at most 4 mW | 3.51 mW | | | met, extracted array |
| SNDR, -3 dBFS tone, worst of 20 mismatch seeds | at least 74 dB | 76.1 dB | 76.6 dB | 77.6 dB | met, model |
| SNDR stretch, worst of 20 seeds | at least 80 dB | 76.1 dB | 76.6 dB | 77.6 dB | stretch, model |
| FIR stopband of the measured tap currents, worst of 20 seeds | at least 50 dB | 47.11 dB | 47.07 dB | 47.24 dB | stretch, model |
| Model against transistors, mean over a 200-cycle ramp | at most 0.5% FS | 0.024% | 0.040% | 0.032% | met, model and extracted array |
| Logic bench failures | 0 | 0 | | | met, Icarus |
| Unknown outputs after reset | 0 | 0 | | | met, Icarus |
| Violations of the routed fts_stim | 0 | 0 | | | met, OpenROAD |
| Setup slack, worst of ss_100C_1v60 and ss_n40C_1v60, 5% derate | at least 0 | 0.333 ns | | | met, OpenROAD |
| Hold slack, worst of ff_n40C_1v95 and ff_100C_1v95, 5% derate | at least 0 | 0.145 ns | | | met, OpenROAD |
| FIR stopband of the drawn array's tap currents (own row) | at least 47.4 dB | 48.39 dB | 48.39 dB | 48.39 dB | met, extracted |

The full-scale codes and errors hold for the benches' reference, a 10 uA source with 10 Mohm in parallel from vdd, which puts 10.11 uA into the iref pin at tt (10.09 at slow, 10.14 at fast). The full scale and the pre-trim error follow the pin current one for one: with exactly 10 uA the array current at the chosen code reads 0.9 to 1.3% lower, about two trim codes. A code holds the 0.5% only at the temperature and supply where it was chosen. The datasheet's Trim section and doc/runs/reference_power_up_drift.md give the hand runs behind both (on 6f887b4; bias, drivers and TIA from their schematics, the array from its extraction).

The project's own rows hold the headroom of each block's tightest device (217 mV array, 170 mV bias, 71 mV TIA, all at slow), the drivers' rise-to-fall skew (0.79 ps at slow against a 4 ps share) and the margins of the return-to-both-on pulse: it is up at least 47 ps before any latch output moves (fast) and ends at least 333 ps after the last one settles (slow), with t_rz of 0.57 ns at tt, 0.65 ns at slow and 0.53 ns at fast. The array's configuration is DRC clean in Magic and KLayout, matches in LVS, and catches its planted layout fault. The four planted faults of the DAC's configuration (the TIA's Miller capacitors, the TIA's first-stage loads, a shift in the modulator, the driver latches opened before the pulse) are all caught.

The drivers return every tap to both-on at each falling clock edge, so the threshold mismatch of a switch pair no longer leaves a charge that follows the stream's edge density (doc/datasheet.md, Drivers). Over 20 mismatch seeds the model's worst SNDR rose from 68.3, 66.2 and 70.8 dB at tt, slow and fast to 76.0, 76.5 and 76.7 dB, and the tone on transistors from 79.7 to 81.7 dB (doc/notes/41-tone-isi-before-after.md). With the carry-save loop's bitstream and the TIA's present first stage they read 76.1, 76.6 and 77.6 dB, and 82.6 dB. The pulse takes about 3.7% of the full scale, which the unit current makes up.

The model takes the pulse's loss from runs that hold every tap at 0 and at 1 from their operating points, and its transition term from two toggle patterns of equal density (doc/datasheet.md, Model). Taken from each tap's flip windows, the loss had read 7.5% of full scale at fast and the model 1.5% FS low over the ramp (doc/notes/40-model-agreement-fast.md).

The stimulus logic's CIFF loop holds its states in carry-save form and decides each bit from a prefix sign tree, and the sources' sums are Kogge-Stone trees, so fts_stim meets setup at both slow libraries with the stock flow (doc/notes/43-carry-save-loop.md). Against a 12-bit, 100 MHz ADC the output carries an out-of-band residual of 36 to 49 LSB rms, which suits a ramp histogram away from the ends of the range and mid-scale but not a method that counts samples between code transitions (doc/datasheet.md, ADC test use).

The noise row runs at both ends of the supply and temperature ranges at each corner, over a sweep whose last point is 390 kHz. It is worst at 100 C and 1.62 V at each corner, and at slow reads 18.9 uV. The TIA's first stage carries twice its earlier current in twice the width for it, which costs 0.62 mW at tt (doc/notes/44-noise-at-100c.md).

The pending list holds no row of the specification. It holds the CI run time (below), the simulation time of the RTL, which the carry-save loop made about twice as long, and a record outside CI whose seeds are compared by spread. The release (`signoff run --release`) waits for an empty list.

Outside CI, the crossings (doc/runs/crossings.md), the 300-sample trim run (doc/runs/trim_mismatch.md), the checks of the ISI measurement (doc/isi_checks.md) and the isi bench under mismatch (doc/runs/isi_mismatch.md, at most 0.0124% FS over 32 samples) all met their rows with the return-to-both-on drivers. The crossings ran again with the TIA's present first stage; the ISI checks and the isi bench under mismatch ran with its earlier one, at half the current, and the isi rows of CI read the same with both. The checks of the model's block simulations are in doc/runs/model_checks.md. The datasheet (doc/datasheet.md) has the ports, the operation, the model and every row with its source.

![Tone](doc/tone.png)

![Model tone](doc/tone_model.png)

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages (`make setup`) and builds the netlists, the drawn array and its extraction, the model images and the stimulus images; prints the model's in-band SNDR and output level for a -3 dBFS tone at typical, from its own block simulations, within about a minute of the build; then runs the whole DAC with its logic at typical for the same tone, prints SNDR, full scale and power, and writes `build/demo/tone.png`. It says before the transistor run how long the run took on one core in the last two CI runs (14.0 and 23.5 minutes). On a clean clone of 604d9f6 the model's figures appeared after 38 s and the whole demo took 12.8 minutes; on a clean clone of 031eb0a, with the machine at about half speed, they appeared within 90 s and the demo took 20.3 minutes |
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
| iref | in | reference current, pushed into the pin; the figures hold for 10.11 uA at tt (see Results) |
| trim_on[62:0] | in | full-scale trim lines from fts_stim, unit k on while line k is high, steps of 0.65% |
| settle | in | bypasses the bias filter while high (from fts_stim) |
| clk | in | 100 MHz clock; the switches move on its falling edge |
| tap[15:0] | in | tap register of fts_stim, tap[0] newest |
| vcm | in | output common-mode reference, 0.9 V |
| outp, outn | out | differential output, 1.0 Vpp at full scale into 10 pF each |

fts_stim takes clk, rst_n, mode (DC, ramp, sine or pattern), the stimulus settings and the 6-bit trim code, and gives tap[15:0], settle and trim_on[62:0]. trim_on is decoded from the trim pins by gates alone, so the bias holds its code from power-up. Settle is high for 2^14 cycles after reset and again for 2^14 cycles after every trim change, so a trim search must wait for settle to fall before it reads the full scale. Settle must also be high while vdd rises: hold rst_n low until vdd is up, or change the trim code once it is. With settle low during power-up the bias filter's 22.5 pF holds vbp near vdd and the array stays off (datasheet, Operation).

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

`.ci/run` prints its CPU-minutes and wall time, and after each configuration the wall time of every run from the run folders (`python3 -m furtapstim.runtimes build/signoff/NAME/spec`). The table below is from the CI run of 2026-12-22 on a clean clone of 0dfab34, on an 8-core machine that ran one run a core (the flow on two threads). The whole run took 93.6 CPU-minutes and 14.8 minutes of wall time, and the runs add up to 87.5 minutes. The machine ran at about the speed of the CI run on b309c19 (the drivers bench, which did not change, took 1.1 minutes against 1.2), whose figures stand beside it; the CI run on 87f64f2, at about half that speed, took 175.1 CPU-minutes.

| Bench | Runs | Sum of runs | Longest run | Sum on b309c19 | What one run simulates |
|---|---|---|---|---|---|
| model | 60 | 20.4 min | 25 s | 19.7 min | DC sweep, AC and `.noise` of bias, array and TIA, three edge runs with the drivers (every tap held at 0, held at 1, and two toggle patterns, 20 cycles in all), and 2^16 cycles of fts_dac_model for the tone and for a ramp |
| startup | 3 | 14.3 min | 5.2 min | 17.7 min | three whole-DAC starts of 3 to 4 us with the stimulus in reset, at ten times the default absolute tolerances, and two DC points |
| fullscale | 3 | 12.5 min | 6.2 min | 11.1 min | 64 DC points, two static points, a 17-cycle transient of bias, drivers and array, two 142-cycle whole-DAC transients |
| tone | 1 | 11.0 min | 11.0 min | 14.0 min | 1140 cycles of the whole DAC with its logic |
| isi | 3 | 10.9 min | 3.7 min | 13.7 min | two 77-cycle whole-DAC transients at reltol 1e-4 |
| agree | 3 | 8.5 min | 2.9 min | 11.2 min | the model's block simulations and a 262-cycle whole-DAC ramp |
| flow | 1 | 5.9 min | 5.9 min | 7.3 min | the stock OpenROAD flow of fts_stim and its timing at four libraries (9.2 CPU-minutes on two threads) |
| trim | 63 | 1.5 min | 2 s | 1.5 min | bias and array, 64 DC points |
| drivers | 3 | 1.1 min | 23 s | 1.2 min | 6 cycles of drivers, array and bias at a 10 ps step |
| noise, logic, stability, array_dc | 19 | 79 s | 12 s | 32 s | `.noise` at 12 points, the logic bench and reset test in Icarus, AC and DC points |
| fts_array | 3 | 34 s | 12 s | 31 s | the array_fir bench of the drawn array's configuration, with its DRC, LVS, extraction, row and fault |

The return-to-both-on drivers hold 370 MOSFETs against 290, and every tap's gates move twice in every cycle, so each whole-DAC cycle costs more than before them. Against the CI run on d46e9ae (135.8 CPU-minutes at the earlier speed) the model's edge transient became three short runs, the fullscale bench fits 80 cycles instead of 200, and the start-up bench runs at ten times the default absolute tolerances of current and charge. doc/notes/42-ci-budget.md has the measurements behind each cut and the settings that were tried and dropped. With the carry-save loop the flow takes 9.2 CPU-minutes against 7.3 before it, and the unit tests took 112 s in this run against 73 s (doc/notes/43-carry-save-loop.md).

92eadd7 printed 165.4 CPU-minutes on the machine of the previous CI runs, 280.2 on one whose cores were about 1.7 times slower, and 99.4 on this one. The plan holds a run to 110 CPU-minutes on a machine that prints 165 for 92eadd7, which is 66 CPU-minutes on this one. The wall time holds its bound of 30 minutes, but the CPU time does not, and it stands in signoff/pending as `ci_budget`.
