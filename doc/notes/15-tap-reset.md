# Full-scale step after reset

The tap register reset to all zeros, so the output started at minus full scale and needed about 60 cycles to settle within 20 uV. The ISI and full-scale windows still held part of that tail.

Fix: the tap register resets to 0x5555. With symmetric weights that is exactly half the units on each side, so the output starts at mid-scale.
