# Tap pins raced the clock in the model's edge transient

The first CI run with the model bench (2026-12-21, clean clone of 83b33e9) read a model SNDR of 48.8 to 56.3 dB at slow for all 20 seeds, against 68.2 to 83.5 dB at tt. The summed net charge of the taps was 27 to 56 fC at slow, where the isi bench on transistors reads 0.0029%.

The edge transient had just lost the kit buffers on its tap pins, to save CPU time, and kept their change at 2.7 ns, 0.2 ns after the clock source's rising edge. The clock still passes a kit buffer, which at ss, 1.62 V and 0 C delays it by about 0.3 ns. The taps therefore changed while the driver latches were still transparent, and the switches moved at once instead of at the falling edge. With the buffers on the tap pins both paths had the same delay, which hid the race.

Fix: the tap pins change at 5 ns, in the middle of the clock's high phase, while the latches are shut at every corner (python/furtapstim/blocks.py). The model and agree benches were run again at slow before the second CI run.
