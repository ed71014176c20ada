# Resonator coefficient below one 6-bit step

The optimized NTF zero needs a resonator feedback of about 3.6e-4, which is far below 1/64.

Fix: the third integrator is scaled by 2^-7, so the feedback becomes 3/64 and the zero moves by 0.7%, which leaves the in-band NTF within 0.01 dB of the ideal one.
