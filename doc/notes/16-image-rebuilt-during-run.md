# Stimulus image rebuilt during a run

A Makefile change rebuilt every d_cosim image while a bench was running, and the 0011 run read a half-written image. Its taps never moved, and the ISI figure read 68%.

Fix: images are built once before `signoff run`, and no bench rebuilds them.
