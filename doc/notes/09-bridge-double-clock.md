# Double clocking through the digital bridge

An `adc_bridge` with in_low below in_high outputs an unknown value between the two thresholds. Icarus counts 0 to x to 1 as two rising edges, so settle fell 50 ns early and the bitstream was corrupted.

Fix: one threshold for both levels (in_low = in_high = 0.9 V).
