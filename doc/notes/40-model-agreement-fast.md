# Model against transistors at fast with the four charges

The CI run of 2026-12-21 on a clean clone of fbb8611 read a model agreement of 0.2816% FS at tt, 0.0931% at slow and 1.5041% at fast, against 0.5%. At fast the model's mean over the 200-cycle ramp was −318.74 mV and the transistors' −333.78 mV, so the model loses about 4.5% more of the signal than the circuit.

The model's charges of a held tap, Q(1,1) − Q(0,0), stand for the full scale that the return-to-both-on pulse takes. From the flip and flip-back windows of the edge transient their sum over the taps is 4.2% of the full scale at tt, 3.5% at slow and 7.5% at fast, while the fullscale bench's whole-DAC transients put the clocked full scale 3.7%, 3.9% and 3.4% below the static one. A window's baseline is the current at its opening, 2.5 ns before the falling edge, and the tail that a tap's flip leaves in the next window is counted in that window's baseline, so the per-tap windows give the linear terms only to within a few percent of a tap's current, which is more than the loss at fast allows.

Planned fix: the edge transient holds all taps at 1 and then at 0 for a few cycles, and the model bench takes Q(1,1) − Q(0,0) summed over the taps from the means of those two patterns against the DC currents, as the fullscale bench takes its clocked ratio, and shares the correction among the taps by current, which leaves the transition term unchanged. This was not built in time and the row stays in signoff/pending.
