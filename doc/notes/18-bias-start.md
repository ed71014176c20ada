# Slow start of the bias chain

The start-up bench gave 9.8 mV from zero, 23 mV from both outputs at VDD and 138 mV with iref and vcm arriving 1 us late, against 20 mV. The 10 uA reference charges the gates of every NMOS mirror copy, about 315 copies of the 2/20 unit or 100 pF, and needs about 7 us to reach its operating point. Until then the TIA has no bias and the CMFB cannot act.

A source follower from the reference diode's drain to the gate bus was tried. It brought the three starts to 1.6, 2.0 and 4.4 mV at tt, but the loop it forms, a high-impedance diode node and a 100 pF bus behind a follower of about 0.1 mS, has two close poles and a loop gain near 2700, so it rang in the tone run. The held bias lines then kept a value 0.13 V off, and the full scale doubled. Compensating it needs tens of picofarads on the reference node, which slows the start again.

The follower was removed. The start-up row stays open; the fix is a smaller reference bus (the mirror copies that set no trim ratio can shrink) together with a compensated follower.
