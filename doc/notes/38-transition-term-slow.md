# Transition term at slow with a 0.49 ns pulse

With the first pulse length that met the drivers' margins (t_rz of 0.45 ns at tt and 0.49 ns at slow), `signoff sim signoff/furtapstim.toml model --corner slow,fast -j 3` (2026-12-21, commit 912e780) gave a worst SNDR of 72.93 dB at slow (sample 9) and 75.29 dB at fast, against the 74 dB row. Sample 9 at slow had a transition term q of −1.68 fC against the 1.5 fC that the row needs.

The transition term fell with a longer pulse, so it comes from a node that has not settled when the pulse ends. Run by hand at slow with seed 9, a capacitor of 3.7 µm by 3.7 µm instead of 3 µm by 3 µm gave −1.13 fC and 75.73 dB, which puts the time constant near 0.35 ns, several times that of the switch pair's source node. The likely node is the drain of each tap's unit sources, which holds the summed drain capacitance of the tap and recovers through the cascode's transconductance after the source node of the switch pair has moved. The charge that it returns late goes to the side that the new bit selects, so its share that depends on the threshold difference of the pair makes a transition term.

Fix: the timing capacitor CZ is 3.7 µm by 3.7 µm, so t_rz is 0.57 ns at tt and 0.51 to 0.65 ns over the corners and both passive crossings. The full scale that the pulse takes rose from 2.5% to 3.6% at tt, so the base of the trim was raised from 121 to 123 units. A cascode with more transconductance would settle the node faster without the loss, but it would change the drawn array.
