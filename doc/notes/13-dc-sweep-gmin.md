# Whole-DAC DC sweeps converge only through gmin stepping

With the array driving the TIA, every DC point needed gmin stepping, even for a 0.1 mV step of vcm, so a 64-code sweep took 1.5 to 3 minutes and its steps scattered by 0.02%. The array alone into held summing nodes, and the TIA alone from ideal currents, converge directly. The cause was not found.

Fix: the trim bench holds the summing nodes at the TIA's input level and reads the array current, which is proportional to the full scale because R_f does not change with the code. It takes 10 s. Single operating points of the whole DAC still use gmin stepping.
