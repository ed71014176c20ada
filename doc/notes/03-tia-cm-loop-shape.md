# Common-mode loop margin of 39 to 53 degrees

The first stage sets its common mode through 240 kohm resistors from its outputs to the load gates. Above about 2 MHz the load gates no longer followed, so the first stage stopped acting as a diode for common mode, and the output coupled through the Miller capacitors into the second stage. The CMFB loop gain then stayed near -5 dB at high frequency. Longer loads made it worse.

Fix: a 0.5 pF MIM capacitor across each common-mode resistor. The CMFB loop margin rose to 76 to 91 degrees.
