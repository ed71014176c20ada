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

All figures are from the schematic (kit devices with junction areas and estimated wire loads), from `signoff sim signoff/furtapstim.toml BENCH --corner CORNER` or the CI run named in the table. Noise is a `.noise` estimate. RESULTS_TABLE

The rows that are not met yet, and the parts not built yet, are listed in [signoff/pending](signoff/pending) with their reasons. CI prints that list.

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and the stimulus images, runs the whole DAC with its logic at typical for a -3 dBFS tone (about 25 minutes on one core), prints SNDR and power, and writes `build/demo/tone.png` |
| `make test` | builds everything and runs the unit tests of the measurements, the modulator reference and the RTL |

The tools that the project needs are on the machine: the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, Python 3 with numpy (and pytest for the tests), and `signoff`, the sign-off command. `make` stops with a clear error when one is missing. CI runs `signoff run` on every configuration in signoff/, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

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
| rtl/ | fts_stim and its modules |
| python/furtapstim/ | tap weights, modulator reference, fits and other measurements |
| benches/ | ngspice decks and command benches |
| signoff/ | configuration, the copy of the locked limits, pending list |
| doc/ | datasheet, design review table, notes on design failures |
| tests/ | unit tests, cases written here and fixtures from elsewhere |

## Bench times

BENCH_TIMES
