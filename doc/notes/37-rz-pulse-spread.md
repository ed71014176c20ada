# Return-to-both-on pulse spread and latch settling

The first cut of the pulse timer in fts_drivers charged a 50 fF MIM capacitor from a 1:10 mirror of ibrz through a PMOS switch gated by clk, and detected the ramp with an inverter. The drivers bench gave t_rz of 0.59 ns at tt, 0.88 ns at slow and 0.47 ns at fast (run by hand on the schematic drivers with the extracted array, 2026-12-21), against a spread of about ±0.1 ns.

The ramp ran at 2.1 V/ns at tt, 1.4 V/ns at slow and 2.8 V/ns at fast. The mirror and the switch in series left the mirror in triode above about 0.6 V at 1.62 V, so the ramp slowed before it reached the inverter's trip.

Fix: the mirror (MZM, 8 copies of the diode, about 80 µA) charges x directly and MZR holds x at ground while clk is high, so the mirror stays saturated up to the trip at every corner. The trip of a balanced inverter follows vdd, and that offsets the spread of the MIM capacitance at the slow and fast corners, where high capacitance comes with 1.62 V and low capacitance with 1.98 V. With a 3 µm by 3 µm capacitor, t_rz read 0.46 to 0.57 ns over tt, slow, fast and the two passive crossings.

That run then showed the latches too slow at the crossing of ss, low R and C, 1.62 V and 0 C, where the end margin read −150 ps. The latches were then opened by the pulse itself, through a 2 µm inverter driving 32 stack gates, and the side of each latch that rises did so through a 0.42 µm keeper. Fix: the latch enable is driven by a 6 µm inverter, the stacks are 2 µm and the keeper pull-ups 0.84 µm.

Latches opened only by the pulse also left the whole DAC without a DC path from the tap pins to the switches, since no pulse runs at DC, and the fullscale bench read the same output for both tap levels. The latches are therefore transparent while clk is low, as before, through clkl, which comes two stages after clkb as rz does. Both margins then read at least 41 ps at every corner and both passive crossings, and t_rz 0.39 to 0.52 ns.
