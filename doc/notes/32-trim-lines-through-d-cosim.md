# Trim lines lost between d_cosim and the bias block

The trim decoder moved from fts_bias into fts_stim, which now gives 63 thermometer lines (`trim_on[62:0]`) to the bias units. With the lines passed out of d_cosim, a 30-cycle whole-DAC run at tt held every line low, and vbp moved by 5 mV during the run.

Two faults of ngspice's Icarus bridge were found with small decks:

- A port wider than 32 bits comes out with its 32-bit words in the wrong order. With code 1, only line 0 should be high, but the bridge drove it on the position of line 32. A wrapper that split the lines into ports of 31 and 32 bits gave the right lines at codes 0, 1, 31, 32 and 63.
- A combinational output reaches the analog side only about 1 ns into the run, and the operating point sees every line low. An `.ic` on the lines held them at the operating point, but the bridge then pulled them low until 1.0 ns, which turns every trim unit off for a nanosecond.

Fix: the trim lines are static in every bench, so the benches drive them from the code through 1 kohm (benches/trim_code.sp, written by `python -m furtapstim.trimlines`), as they drove the trim pins before. The d_cosim wrapper leaves `trim_on` inside. The decoder itself is checked in the RTL tests against the same thermometer code (tests/test_stim_rtl.py), at six codes and across a change of the pins.
