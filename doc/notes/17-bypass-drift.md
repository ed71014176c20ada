# Held bias lines drifted in the whole-DAC tone run

The first whole-DAC tone runs gave 58 to 62 dB of in-band SNDR, with second and third harmonics near -64 and -70 dBc. The TIA alone, driven by the ideal FIR currents of the same stream, gave 95 dB, and the array, drivers and bias each added to it gave 83 to 87 dB. The tone run itself showed vbp falling by 0.7 mV and vbc by 9 mV over 11 us once settle had fallen, which moved the full scale by about 0.3% through the record.

Cause: the tone deck ran with `.option bypass=1`. Bypass skips a device's evaluation when its voltages barely move, and on the held bias lines, which see only capacitors and a pseudo-resistor of about 5e11 ohm, the skipped charge accumulates as a drift. The same circuit without bypass holds vbp within 5 uV.

Fix: no transient deck uses bypass. This costs about 20% of run time.
