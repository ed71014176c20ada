# TIA tail near triode during a start from VDD

At the slow corner, with both outputs starting at VDD, the input common mode rose to 0.81 V and the tail kept only 5 mV of Vds - Vdsat.

Fix: the ibtia diode and the tail were widened at the same ratio, which lowered the tail's Vdsat. The margin during that start is now 40 mV.
