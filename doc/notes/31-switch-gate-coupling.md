# Unequal gate coupling into the switch source node

Each slice of the drawn array stacks three rows: the cascode, the switch to sump (gate dp) and the switch to sumn (gate dn). Node c joins the cascode's drain to the two switch sources. The cascode's drain bar, which is node c in metal1, ran 0.67 um above the dp gate strip over its whole length. The dn gate strip had the sump drain bar of the row above as its neighbour instead. In the merged extraction c therefore coupled 21.6 fF in all to the dp lines and 13.7 fF to the dn lines (2.78 against 1.73 fF in tap 7), and dn coupled 7.0 fF to sump while dp coupled nothing to sumn.

## Cause

At every edge of a tap, dp and dn swing 1.8 V in opposite directions, so c receives a net charge of (C(c,dp) - C(c,dn)) x 1.8 V. Its sign follows the edge, but the charge leaves c through the switch that is turning on, so the differential output takes an error of one sign at every edge. Over the array that is 7.9 fF x 1.8 V = 14 fC in a cycle where every tap has an edge (the 0101 pattern), about 1.4 uA, or 2.6 mV at the output. The error is set by the density of edges, which in the tone's bitstream changes with the signal level. This is the offset and gain that moved along the tone in note 30.

The isi bench measures the same error directly, since 0101 has twice the edges of 0011. With the extraction it read a diff_pct of 0.133% FS (limit 0.02), against 0.003 on the schematic.

## What was tried

We ran the isi patterns at tt through a copy of signoff/furtapstim.toml whose command bench swaps in a variant of the merged netlist, one class of capacitors removed at a time. Reltol was 1e-4, which gave the same diff_pct as the bench's 1e-5 within 0.0002 on the extraction. Each run took about 4 minutes against about 10 for the bench.

| Array netlist (run folder build/signoff/exp.sim.i_VARIANT_1em4) | diff_pct (% FS) | 0101 mean (uV) | 0011 mean (uV) |
|---|---|---|---|
| schematic with the wire estimate of fts_dac (sch) | 0.00276 | 47.6 | 20.0 |
| merged devices, no capacitance (nocap) | 0.00276 | 47.6 | 20.0 |
| merged extraction (ext) | 0.13283 | -2676.3 | -1347.9 |
| without every coupling of the drain tracks a0..a15 except to vdd (no_a) | 0.11895 | -2397.6 | -1208.1 |
| without dp/dn to sump/sumn (no_dsum) | 0.13587 | -2733.4 | -1374.7 |
| without c to sump/sumn (no_csum) | 0.12809 | -2581.3 | -1300.4 |
| without c to dp/dn (no_cd) | 0.00558 | -131.3 | -75.5 |
| c to dn made equal to c to dp in each slice (bal_cd) | 0.00317 | -96.3 | -64.6 |

- The merged devices alone match the schematic, so the merge is not the cause. At DC every tap of the merged netlist carries 0.057% more current than the schematic's, and the schematic without its nrd/nrs estimate gives exactly the merged currents.
- The drain tracks, the first suspects of note 30, account for a tenth of the error at most.
- Equal coupling into c removes the error, even with every other parasitic in place.

The merge also summed ad and as as printed, although Magic writes the devices of one tap in either orientation. The diffusion of a reversed finger was then given to the wrong net. It now takes ad and pd from the net that the merged device calls its drain, and the merged switches and cascodes agree with the schematic's ad/as. The isi bench read 0.00672 on the fixed layout before this change and 0.00673 after it.

## Fix

The switch to sumn now has a second bar of node c above its gate strip, drawn at the same distance and over the same length as the cascode's bar above the dp strip, and tied to the c strap by a via. The dn switch row moves down by 0.75 um to make room, and the array grows to 270.04 x 108.09 um. The extraction now gives 21.7 fF from c to either gate line, equal within 0.01 fF in every slice, and dn to sump falls to 0.6 fF. The bar also screens dn from the sump bar.

| Figure at tt, merged extraction in the DAC | Before (layout of e74651c) | After | Run |
|---|---|---|---|
| isi diff_pct (% FS, limit 0.02) | 0.13263 | 0.00673 | build/signoff/furtapstim.sim.isi |
| fullscale gain_error_pct (limit +-0.5) | 0.246 (code 27) | 0.246 (code 27) | build/signoff/furtapstim.sim.fullscale |
| tone sndr_db (limit 74) | 56.5 (note 30) | 80.25 | build/signoff/furtapstim.sim.tone |

The stability bench with the extraction gave 68.6 deg of differential and 87.0 deg of common-mode phase margin and 85.7 mV of TIA headroom (build/signoff/furtapstim.sim.stability). The array's own configuration passes with the new layout, with 48.39 dB of FIR stopband.

## What remains

The tone still reads 10 dB under the schematic's 90.7 dB. The same variant runs on the fixed extraction put the rest of the edge error in the coupling from each tap's drain track to its own dp line (0.06 fF in tap 7, 0.5 fF in all, with no partner on dn). It is the same mechanism one node further up, since the charge leaves through the cascode and then the switch that is turning on.

| Array netlist, fixed layout (run folder build/signoff/exp.sim.i_VARIANT_1em4) | diff_pct (% FS) | 0101 mean (uV) | 0011 mean (uV) |
|---|---|---|---|
| merged extraction, before the merge change above (fix1) | 0.00663 | -163.0 | -96.7 |
| without every coupling of a0..a15 except to vdd (fix2_no_a) | 0.00403 | 52.5 | 12.1 |
| without a0..a15 to one another (fix2_no_aa) | 0.00672 | -163.5 | -96.3 |
| without a0..a15 to vbp (fix2_no_avbp) | 0.00666 | -163.3 | -96.7 |
| without a0..a15 to c and vbc (fix2_no_acv) | 0.00670 | -164.2 | -97.2 |
| without a0..a15 to dp/dn (fix2_no_ad) | 0.00408 | 53.0 | 12.2 |

The isi row holds with a margin of three, so this is left for a later pass of the slice layout.
