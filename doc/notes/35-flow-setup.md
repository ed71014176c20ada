# Setup slack of fts_stim at the cold slow library

The stock OpenROAD flow (`python3 flow/run.py`) routes fts_stim with no violation and meets hold at both fast libraries, but misses setup at ss_n40C_1v60, which is the slowest of the four libraries as R13 expected. At that library a full adder of sky130_fd_sc_hd takes about 1.0 to 1.35 ns, and the flow's synthesis maps every adder of the RTL to a ripple chain of them.

## Attempts

| Attempt | Change | ss_n40C_1v60 | ss_100C_1v60 | Flow CPU time |
|---|---|---|---|---|
| 1 | CIFF loop restructured so that one carry-save sum and one carry chain lie between registers (R17), sources pipelined | -13.7 ns (x3_fine[12] to x3_fine[24]) | -10.6 ns | 28 min |
| 2 | attempt 1 with the flow's own arithmetic swap (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL, Han-Carlson adders) | -7.7 ns | -5.7 ns | |
| 3 | Kogge-Stone adders whose prefix levels synthesis must keep, three-input carry-save steps, a quantizer that reads the top bits of each state (11 bits of x1, 12 of x2 and 8 of x3 and of u dropped), 67 x1 formed from both feedback choices into a register, and one more cycle of input latency, with the numpy reference changed to match bit for bit | -1.07 ns (x3_fine[21] to x1_product[6]) | +0.30 ns | 34.5 min |

Attempt 2 is not a valid figure: the timing script found 594 loaded drivers without parasitics in that run, and flow/sta.tcl now fails such a run. Attempt 3 kept hold (+0.142 ns) and zero violations, and passed the logic bench and the unit tests of the modulator.

Attempt 1 is the RTL that is signed off here. Attempt 3 was not merged, because it still misses the row and costs more than CI can carry: its flow run took 34.5 CPU-minutes against 28 for attempt 1 under the same settings (18 with the settings that CI now uses), and its RTL, with one gate expression for each prefix level, simulates about ten times slower in Icarus, which put the unit tests of the RTL at 12.6 minutes. CI must stay under 150 CPU-minutes.

## What is left

In attempt 3 the quantizer path at ss_n40C_1v60 is four carry-save levels (5.3 ns), the 22-bit sign (1.9 ns) and the decision bit's buffer tree (1.1 ns): 12.1 ns against 11.03 ns required. A quantizer tree of three levels, with fewer digits of x2 and x3, would close it, and a behavioural adder for simulation (checked against the prefix form) would bring the simulation time back. Neither was tried. The flow's own run time is set mostly by two pin-access passes of about 7 CPU-minutes that the stock scripts always run.

## Outcome

The carry-save loop of doc/notes/43-carry-save-loop.md met setup at both slow libraries. The source's products, phase accumulator and ramp then set the worst paths, and they met setup once their sums were written as Kogge-Stone trees and the flow stopped mapping full-adder cells: +0.333 ns at ss_n40C_1v60 and +0.977 ns at ss_100C_1v60 in the CI run on 87f64f2.
