# Start-up threshold of the bias bus

The NMOS gate bus now gets a start-up follower (MSN) that is driven while a sense copy of the bus (MSS) carries less than a reference current, and is cut off once the bus is up. The bus settles with its own time constant after that, about C_bus/gm of MREF or 0.3 us at ss, so the threshold sets how long the last part of the start takes. The threshold has to stay below the final bus current at every corner, and as close to it as the spread allows. Three attempts missed before the version in the schematic.

- A PMOS with its gate at vss as the reference spread by 2.8 times from ss to ff (0.30 to 0.83 uA). With 8 sense units the threshold sat near 0.1 of the final current at ss, so the late-iref start was still 1.8% short of ibtia after 1.5 us. With a stronger reference the threshold passed the final current at ff, MSN stayed on and the bus settled 55 mV high.
- An NMOS of 0.5/20 with its gate at vdd, through a 4:1 lvt PMOS mirror, spreads by only 1.42 times (0.84 to 1.20 uA), because its mobility and threshold move against each other with temperature. The same device at 0.42 wide fails to converge at ss (timestep too small at the first point), so it is 0.5 wide.
- A standard nfet_01v8 follower ran out of gate drive at ss and 1.62 V. Its source sits near 0.65 V and its threshold with body effect near 0.85 V, so even with sux at 1.45 V it stopped at 40% of the final current. MSN is therefore an lvt device. With sux at 40 mV once the bus is up, its Vgs is still -0.6 V, and it leaks in the femtoampere range at ff and 100 C.
- Without a series resistor MSN fed the bus with close to 1 mA at ff, and the bus overshot by 30% before sux fell. RSU (10 kOhm of res_high_po) holds the charge to about 100 uA.

While iref is absent the follower and the sense copy form a relaxation loop. It charges the bus to the threshold, the diode bleeds it down, and it charges again. The loop stops when iref arrives, because the bus then settles above the threshold. The late-iref start can catch the bus at the top of a cycle, which shows as a short overshoot at ff.
