# Model against transistors at fast with the four charges

## First attempt: per-tap flip windows

The CI run of 2026-12-21 on a clean clone of fbb8611 read a model agreement of 0.2816% FS at tt, 0.0931% at slow and 1.5041% at fast, against 0.5%. At fast the model's mean over the 200-cycle ramp was −318.74 mV and the transistors' −333.78 mV, so the model loses about 4.5% more of the signal than the circuit.

The model's charges of a held tap, Q(1,1) − Q(0,0), stand for the full scale that the return-to-both-on pulse takes. From the flip and flip-back windows of the edge transient their sum over the taps was 4.2% of the full scale at tt, 3.5% at slow and 7.5% at fast, while the fullscale bench's whole-DAC transients put the clocked full scale 3.7%, 3.9% and 3.4% below the static one. A window's baseline is the current at its opening, 2.5 ns before the falling edge, and the tail that a tap's flip leaves in the next window is counted in that window's baseline, so the per-tap windows give the linear terms only to within a few percent of a tap's current, which is more than the loss at fast allows.

## Second attempt: held patterns in the same transient

All taps were held at 0 for four cycles and then at 1 for four, before the two toggle patterns, and the held charges were taken from the means of the last two cycles of each against the DC levels of the same two states. Run at fast with two mismatch seeds (`signoff sim signoff/furtapstim.toml model --corner fast --samples 2`), q read 56 to 61 fC instead of about 1 fC, and the held loss was still rising.

Cause: a step of the whole scale swings the summing nodes apart by up to 210 mV while the TIA's output settles on its 58 ns pole, and the array's current follows them. Run by hand with 14 cycles at each level, the differential current after the step from 0 to 1 was still 0.6% of full scale from its final value 12 cycles later, and the patterns that followed the held levels started on that tail. The held level from the operating point (all 0 from the start) was settled within 0.02% after two cycles.

## Fix

The edge transient became three runs of one deck, each from its own operating point (python/furtapstim/blocks.py): every tap at 0, every tap at 1, each for two lead cycles and two measured cycles, and the two toggle patterns from the reset pattern, whose taps alternate so that the output stays near mid-scale, as before. The DC sweep gained the two held points. Q(0,0) and Q(1,1) are the held means less those DC levels, the transition term comes from the patterns as before, and every sum is shared among the taps by current.

`signoff sim signoff/furtapstim.toml agree --corner fast` then read 0.0304% FS (transistors −333.78 mV, model −333.48 mV). The model's held loss was 2.83% and 3.43% of full scale at the two fast seeds, against the fullscale bench's 3.4%. The three runs took 10 s of the model run's time where the single 41-cycle transient took 21 s.
