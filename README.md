# furtapstim

furtapstim is an on-die test stimulus DAC for SoCs that carry 12-bit, 100 MHz monitor ADCs. It turns the one-bit stream of a third-order CIFF delta-sigma modulator (OSR 128, 390 kHz band at a 100 MHz clock) into a differential ramp or tone of 1.0 Vpp into 10 pF, so that an ADC's gain, offset and DNL can be tested in place. The reconstruction filter is a 16-tap semi-digital FIR: each stage of the tap register steers a weighted group of cascoded PMOS current cells between the two summing nodes of a fully differential transimpedance amplifier, whose R_f and C_f add one RC pole. It is built in SKY130 for 1.8 V (1.62 to 1.98 V) and 0 to 100 C.

```
           fts_stim (SystemVerilog)
 stimulus --> ramp / sine source --> CIFF modulator --> tap register --+ tap[15:0], settle
 clk -------------------------------------------------------------------|------------+
                                                                       v            v
                                                   fts_drivers: 16 latch drivers, transparent while clk is low
                                                                       | dp[15:0], dn[15:0]
 iref 10 uA --> fts_bias --vbp, vbc (filtered)--> fts_array: 16 taps, 276 units of 1 uA
 trim[5:0] --->    |                                 | sump          | sumn
 settle ------>    +--ibtia-->  fts_tia: two-stage Miller TIA, CT CMFB, R_f || C_f, R_c to ground
 vcm ----------------------------> (output common mode)                --> outp, outn, 10 pF each
```

## Results

All figures come from the schematic (kit devices with junction areas and estimated wire loads), in the CI run of 2026-12-20 (`signoff run signoff/furtapstim.toml`, 40 minutes on 8 cores). Noise is a `.noise` estimate. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Full-scale error after trim, whole DAC with its logic | +-0.5% | 0.205% (0.171 to 0.205) | slow | met |
| Full-scale error at the middle code, reported | none | -7.6% to +14.1% | fast, slow | reported |
| Trim range down, 20 mismatch samples | at least 20% | 20.63% | slow | met |
| Trim range up, 20 mismatch samples | at least 20% | 20.53% | slow | met |
| Largest trim step, 20 mismatch samples | at most 0.7% | 0.676% | tt | met |
| ISI, 0101 against 0011 | at most 0.02% FS | 0.0059% | slow | met |
| In-band output noise, 1 kHz to 390 kHz | at most 20 uV | 18.6 uV | fast | met |
| TIA differential phase margin | at least 55 deg | 66.7 deg | tt | met |
| CMFB phase margin | at least 50 deg | 79.5 deg | fast | met |
| Start-up common-mode error, three starts | at most 20 mV | 131.6 mV | tt | missed (pending) |
| In-band SNDR of the whole DAC, -3 dBFS tone | at least 74 dB | 90.7 dB | tt | met |
| Power of the analog blocks and drivers | at most 4 mW | 2.55 mW | tt | met |
| Model SNDR, agreement, logic bench and flow | see limits | not built | | pending |

The project's own rows hold the headroom of each block's tightest device (222 mV array, 175 mV bias, 75 mV TIA, all at slow), the drivers' rise-to-fall skew (1.7 ps at slow against a 4 ps share) and the checks of the ISI measurement at tt (null 6.3 uV, reltol 0.5 uV, half scale 0.022%).

![Tone](doc/tone.png)

The rows that are not met yet, and the parts not built yet, are listed in [signoff/pending](signoff/pending) with their reasons. CI prints that list.

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages (`make setup`), builds the netlists, the drawn array and its extraction and the stimulus images, runs the whole DAC with its logic at typical for a -3 dBFS tone, prints SNDR and power, and writes `build/demo/tone.png`; the tone run takes about 30 minutes on one core of an idle machine and says so before it starts |
| `make test` | installs the Python packages, builds everything and runs the unit tests of the measurements, the merging script, the modulator reference and the RTL |

`make setup` is the one install step, shared with CI: it installs numpy, pytest and matplotlib with pip. The rest must be on the machine: the SKY130 PDK under `PDK_ROOT`, xschem, Magic, ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, and `signoff`, the sign-off command that the project needs. `make` stops with a clear error when one is missing. CI (`.ci/run`) runs `make test`, then `signoff run` on every configuration in signoff/, and prints the pending list, its CPU-minutes and its wall time. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Sweeps that are too long for CI are make targets whose results are written to doc/, failures included:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors, with fullscale at the two passive crossings | doc/runs/crossings.md |
| `make trim-mismatch` | the trim bench with 300 mismatch samples at each corner | doc/runs/trim_mismatch.md |
| `make isi-checks` | the checks of the ISI measurement (null, reltol, half scale) at tt | doc/isi_checks.md |
| `make layout-plot` | the picture of the drawn array | doc/fts_array_layout.png |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply of the macro and its drivers |
| iref | in | 10 uA reference current, pushed into the pin |
| trim[5:0] | in | full-scale trim, 63 thermometer steps of 0.65% |
| settle | in | bypasses the bias filter while high (from fts_stim) |
| clk | in | 100 MHz clock; the switches move on its falling edge |
| tap[15:0] | in | tap register of fts_stim, tap[0] newest |
| vcm | in | output common-mode reference, 0.9 V |
| outp, outn | out | differential output, 1.0 Vpp at full scale into 10 pF each |

fts_stim takes clk, rst_n, mode (DC, ramp, sine or pattern), the stimulus settings and the trim code, and gives tap[15:0] and settle. Settle is high for 2^14 cycles after reset and again for 2^14 cycles after every trim change, so a trim search must wait for settle to fall before it reads the full scale.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols of fts_bias, fts_array, fts_drivers and fts_tia |
| spice/ | fts_dac, the macro that joins them |
| layout/ | fts_array.tcl, the Magic script that draws the unit array, and its plot script |
| rtl/ | fts_stim and its modules |
| python/furtapstim/ | tap weights, modulator reference, fits, extraction merging and other measurements |
| benches/ | ngspice decks and command benches |
| signoff/ | configurations of the DAC and of the drawn array, the copies of the locked limits, pending list |
| sweeps/ | configurations of the runs outside CI |
| doc/ | datasheet, design review table, sweep records, notes on design failures |
| tests/ | unit tests, planted faults, cases written here and fixtures from elsewhere |

## Bench times

Wall times in the CI run of 2026-12-20, each run on one core of a loaded 8-core machine. The aims are 15 s for a trim run, 15 minutes for the tone and 6 minutes for any other transient, so the tone and the ISI and start-up runs miss theirs (listed in signoff/pending).

| Bench | Runs | Longest run | What one run simulates |
|---|---|---|---|
| trim | 63 | 6 s | bias and array, 64 DC points |
| array_dc, stability, noise | 3 each | 12 s | DC, AC and `.noise` points |
| drivers | 3 | 3.9 min | 6 cycles of drivers, array and bias |
| fullscale | 3 | 10.1 min | 64 DC points, two static points, two 296-cycle whole-DAC transients |
| isi | 3 | 14.4 min | two 100-cycle whole-DAC transients at reltol 1e-5 |
| isi_null, isi_half, isi_reltol | 1 each | 22.8 min | two 100-cycle transients each (reltol 1e-6 in isi_reltol) |
| startup | 3 | 15.5 min | three whole-DAC starts of 3 to 4 us |
| tone | 1 | 21.4 min | 1140 cycles of the whole DAC with its logic |
