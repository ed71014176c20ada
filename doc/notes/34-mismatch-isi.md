# Mismatch turns the switch node into an ISI source

The first model bench at tt (20 mismatch seeds, extracted array) gave a worst SNDR of 68.2 dB against the 74 dB row, with 8 of the 20 seeds below it. At nominal the same bench reads 82.4 dB. The model's summed net charge of a rise and a fall over all taps moved from +0.26 fC at nominal to between -6.0 and +1.4 fC (sigma 1.9 fC) across the seeds.

The transistors agree. The isi bench was run with 6 mismatch samples at tt (`signoff sim` of a copy of the DAC configuration with `--samples 6`, extracted array). It read 0.0069, 0.0031, 0.0042, 0.0049, 0.0119 and 0.0262% FS, against 0.0066% without mismatch. One sample is above the 0.02% ISI row, which is held without mismatch.

## Cause

Each tap's switch pair shares a source node c, which sits one source-gate voltage above the gate of the switch that is on. The two switches of a pair differ in threshold, so c moves by that difference at every edge, and its capacitance (mostly the on switch's gate-source capacitance, the cascode drain and the c bars) takes or gives back C_c * dV_c. A fall withholds that charge from the side being switched on, and a rise releases it to the side being switched on, so both edges move the differential output the same way. Every pulse then leaves 2 C_c dV_c, whatever its direction, which is intersymbol interference. The net charge grows as the square root of the switch area, because C_c grows with the area and the threshold mismatch falls with its square root. A hand estimate for tap 7 (about 45 fF and 4 mV of pair mismatch) gives about 0.4 fC, and about 1 fC rms over the 16 taps, the same order as the seeds show.

Runs that took mismatch out of one block at a time (sample 20, edges transient) support this. With all blocks mismatched the net was -5.95 fC. With mismatch only in the array it was -5.15 fC. With the array nominal and the rest mismatched it was -2.26 fC. A run at reltol 1e-4 gave -5.95 fC as well, so the figure is not numerical.

## Attempts

Each attempt was run with the model bench at tt over the 20 seeds (`signoff sim signoff/furtapstim.toml model --corner tt`, with `--schematic` where the array was changed, because a change of the array is not drawn yet).

| Attempt | Change | Worst SNDR | Net charge sigma | Seeds below 74 dB |
|---|---|---|---|---|
| none, extracted array | | 68.2 dB | 1.9 fC | 8 |
| none, array schematic | | 70.3 dB | 2.0 fC | 3 |
| 1, extracted array | driver output stages three times stronger, for faster switch edges | 67.0 dB | 2.1 fC | 6 |
| 2, array schematic | switch widths halved (one finger of 0.5 um for every two units) | 72.2 dB | 1.8 fC | 3 |
| 3, array schematic | each switch's body tied to its source node c | 67.0 dB | 4.4 fC | 12 |

Faster edges change nothing, which fits a charge that does not depend on timing. Smaller switches help a little, as the square-root law predicts, but an area four times smaller would be needed for 6 dB, below the kit's smallest device for the small taps. Tying the body to c removes the body effect but hangs the drain junctions on c, and the net charge doubles.

## Status

The sndr row stays open, with its best figure, after three recorded attempts. A fix that removes the charge rather than shrinking it changes the architecture: switching every tap in every cycle (return-to-zero or quad switching), so the charge no longer depends on the data, or a switch pair whose node c is held by a low-impedance buffer. Both double the driver or array area and were not attempted here.
