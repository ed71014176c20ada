# Transients started at minus full scale

The transient benches were thought to start at mid-scale, because the tap register resets to 0x5555. They did not. At the operating point d_cosim has not run, so every bridge output and every tap pin is low, and the output sits at -0.686 V (minus full scale). The logic only reset the register at the first rising clock edge, 2.5 ns into the run, and the output then crept back to mid-scale with the output pole of about 6 cycles. In a 30-cycle run of pattern 0101 the mean of a whole pattern was still -17 mV at cycle 22, which is why the ISI bench waited 60 cycles and the fullscale bench started its fit at cycle 95.

Fix: decks that want the reset state (`dac_deck(..., reset_state=True)`, used by isi and fullscale) put `.ic` on the 16 tap pins at 0x5555 for the operating point and start reset high, falling at 50 ps, so that the register takes its reset value at once. The pins still fall for about 1.3 ns after the operating point, until d_cosim's first output arrives, which leaves a glitch of 18 mV that falls to -0.3 mV at cycle 22, 55 times less than before.

The fullscale bench now builds its tap stream from the reset state (the bits that left 0x5555 in the register) and fits from cycle 1. A skip of 30 cycles was tried first and missed. On the same tt record the fitted gain error read 0.163% with a skip of 30, and 0.183% to 0.185% with any skip from 60 to 120, while the pole moved from 5.8 to 5.5 cycles. The step from mid-scale to the full-scale code is far larger than anything later in the record, and the fit's single pole does not follow its tail exactly. The fit therefore skips 60 cycles, and the run is 262 cycles long instead of 296.

The start-up bench keeps its own initial conditions and does not use the reset state.
