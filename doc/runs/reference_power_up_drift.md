# Reference current, power-up with settle low, and a held trim code

Hand runs of 2026-12-22 on 6f887b4: fts_bias, fts_drivers and fts_tia from their schematics, the array from its merged extraction, as in the benches. This file is written by hand. It records the runs that the datasheet's Operation and Trim sections quote.

## Runs

1. `signoff sim signoff/furtapstim.toml trim --corner C --out DIR` at tt, slow and fast. In each nominal run folder (`DIR/spec/trim/C`), with a `.spiceinit` holding `set ngbehavior=hsa`, the `.control` block of run.sp was replaced by the blocks below, one deck each. Everything else in the deck is the trim bench: a 10 uA source with 10 Mohm in parallel from vdd to irefin, 1 kohm from irefin to the iref pin, the summing nodes held at 0.5 V, the even taps on one side and the odd taps on the other.
2. `signoff sim signoff/furtapstim.toml fullscale --corner tt --at temp=0 --at vdd=1.62` and the same with `--at temp=100 --at vdd=1.98`.

Pin current, at the code chosen at each corner (26, 12, 43), then with the 10 Mohm opened (the block as run at tt; 12 and 43 at slow and fast):

```
.control
alter vcode dc = 26
op
let fs = i(vsump) + i(vsumn)
let ipin = (v(irefin) - v(iref)) / 1e3
echo "with_rref fs = $&fs ipin = $&ipin"
alter rref r = 1e15
op
let fs = i(vsump) + i(vsumn)
let ipin = (v(irefin) - v(iref)) / 1e3
echo "without fs = $&fs ipin = $&ipin"
.endc
```

Power-up: vdd and vddb of the deck changed to `pwl(0 0 10u VDD)`, code 31, vsettle either 0 or the same ramp, and the DC reference from the unchanged deck:

```
.control
tran 1u 500u uic
let fst = i(vsump) + i(vsumn)
meas tran fs100 find fst at=100u
meas tran fs500 find fst at=500u
meas tran vbp500 find v(vbp) at=500u
.endc
```

## Results

| Figure | tt | slow | fast |
|---|---|---|---|
| V(iref), the NMOS gate bus | 0.659 V | 0.690 V | 0.608 V |
| Current into the iref pin, benches' reference | 10.113 uA | 10.092 uA | 10.136 uA |
| Array current at the chosen code, benches' reference | 274.14 uA (code 26) | 245.31 uA (code 12) | 308.98 uA (code 43) |
| The same with exactly 10 uA into the pin | 271.09 uA, -1.11% | 243.08 uA, -0.91% | 304.86 uA, -1.33% |
| Array current at DC, code 31 | 283.30 uA | 279.60 uA | 286.72 uA |
| 10 us supply ramp, settle high: array current at 100 us | 283.33 uA | 279.57 uA | 286.74 uA |
| 10 us supply ramp, settle low: array current at 500 us | 0.27 nA | 0.19 nA | 1.56 nA |
| 10 us supply ramp, settle low: vdd - V(vbp) at 500 us | 3.1 mV | 0.7 mV | 7.5 mV |
| Filter pole, the trim bench's filter_pole_hz | 0.0134 Hz | 0.0010 Hz | 0.963 Hz |

The pin current falls by 1.12%, 0.91% and 1.34% when the 10 Mohm is opened, and the array current follows it within 0.02 points.

| fullscale bench at tt | 27 C, 1.8 V (CI run on 0dfab34) | 0 C, 1.62 V | 100 C, 1.98 V |
|---|---|---|---|
| Full-scale error at the middle code, clocked | +3.44% | +1.56% | +8.34% |
| Code chosen, gain error after trim | 26, -0.224% | 29, -0.073% | 20, +0.297% |

Not run: the whole DAC with exactly 10 uA into the pin, and the whole DAC with code 26 held at 0 C or 100 C. The datasheet derives those from the tables above and says so.
