# Tone run on the extracted array

With the merged extraction of the drawn array in the DAC's configuration, the tone run at tt read 56.5 dB of in-band SNDR, against 90.7 dB on the schematic in the CI run of 2026-12-20. Power was unchanged (2.57 mW).

Fits of 260-cycle windows along the same record show the cause is a gain that moves with the tone. The fitted gain error went from 3.94% in the first window to 1.97% near cycle 730, and the offset from -1.3 to -5.1 mV, while the residual inside each window stayed near 0.5 mV rms, as on the schematic. The bias lines held to 10 uV over the run, and the tap stream was read the same at every phase from 5 to 8 ns into the cycle.

Short runs of the first 300 cycles of the tone at tt set the schematic and the extraction side by side:

| Run | Against | Difference |
|---|---|---|
| present tree, extracted array | present tree, array schematic | 0.51% gain, -3.1 mV offset, 38 uV rms after both are fitted out |
| present tree, extracted array | first-cut fts_bias, extracted array | 14 uV mean, 11 uV rms |
| first-cut tree (c50ddf6), schematic | present tree, array schematic | within about 0.1 mV at every cycle |

The bias rework is therefore not the cause, and the schematic DAC is unchanged. The extraction adds about 1 pF of coupling between the tap drain tracks (nodes a0 to a15), 0.5 pF from those tracks to vbp, 30 fF from each slice's cascode node to the summing rails, and an untied substrate node with 3 pF to vdd. The drain tracks of the small taps sit behind cascodes of only a few microsiemens, so the coupling between tracks and into the held bias line was the first suspect.

That suspect was wrong. Removing every coupling of the drain tracks but to vdd left nine tenths of the loss. The cause was the unequal coupling of each slice's dp and dn gate lines into the switches' common source node, which leaves a charge of one sign at every edge. The isi bench shows it directly, and note 31 has the runs and the layout fix. The DAC's benches simulate the merged extraction again.
