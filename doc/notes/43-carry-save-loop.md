# Carry-save CIFF loop

The CIFF loop of fts_ciff now holds its three states in carry-save form, so that no carry ripples inside a state update. The registers are x1, 2 x2 and 2 x3 at its fine scale, each a sum and a carry vector of 29 bits. With that scaling every coefficient inside the loop is an integer except the resonator's 3/2**13, which is read from the x3 pair shifted right by 11 and 13 bits.

| State update | Inputs | 3:2 levels |
|---|---|---|
| x1 gains 3 u | x1 pair, 2 u, u, constant | 3 |
| 2 x2 gains x1 - 3 x3 / 2**13 | x2 and x1 pairs, four shifted x3 vectors, constant | 5 |
| 2 x3 gains the new 2 x2 | the x2 tree's vectors and the x3 pair, constant | 5 |

The x2 and x3 trees share their first levels. Their constants depend on the wrap correction of x3 and settle last, so they join at the last level of the x2 tree and at the third of the x3 tree.

## Decision

The registered states run two decisions behind the loop. The bit decided two cycles ago enters all three states at once as a select between constants (F = 2**17 into x1, 2 F - 48 into x2 and 3 F - 48 into x3), so no state update waits for a decision.

The quantizer takes two cycles:

- The first sums 67 x1 + 29 x2 + 453 x3 + 384 u (64 y, in units of 2**9 and modulo 2**19) from the registered states, each of its 22 vectors floored on its own. The lagged bit adds (67 + 29/2 + 453/256) F. The tree ends in four registered vectors after five levels.
- The second adds the previous bit's 67 F and takes the sign from a parallel-prefix carry tree over 19 bits, the one structure that the RTL writes out in gates.

The decided bit is registered and is the module's output. The modulator's latency from sample to tap[0] is two cycles longer than before, one for the quantizer's first stage and one for the registered output. The numpy reference follows, and the latency does not matter to any bench.

Flooring each vector puts the quantizer's input at most 16 units of 2**9 below and 5 above the exact 64 y, against 67 F = 17152 units for one feedback step. The in-band SQNR of the -3 dBFS tone in integer arithmetic reads 96.5 dB, against 96.4 dB for the previous loop.

## Wrap of a pair

A pair holds its value only modulo 2**29, and each vector can wrap on its own. While |value| < 2**27, both vectors reading 01 at their top two bits mean that their signed sum is 2**29 too high, and both reading 10 mean that it is 2**29 too low. Any other combination holds the value exactly.

- The resonator term and the quantizer read x3 shifted right, where that error survives, so it is taken out in their constants from the top bits of the x3 pair.
- The quantizer reads x1 and x2 shifted right by at most 10 bits. Because the pairs are 29 bits wide, their wrap is a multiple of 2**19 in the quantizer sum and drops out.
- The carry lost from the low bits of a shifted vector is not computed. The reference follows the same vectors, which is why ciff.loop_step mirrors the compressor trees of the RTL exactly.

tests/test_ciff.py forces pairs whose vectors each wrap through one step of the reference and compares every state update and the quantizer sum with exact integer arithmetic (within 2 of the exact resonator term, and within the flooring bounds above). It also shows that shifting the vectors without the correction errs by more than 2**15. Wrapped x3 pairs never occurred in our runs of the reference, so the bitstream tests never exercise the correction. tests/test_stim_rtl.py therefore forces wrapped and random registers into fts_ciff and compares its next vectors, quantizer sum and decision with the reference.

## Flow runs

All runs used the stock flow (`make flow`, two threads) with the settings of flow/config.mk, run 3 with a lower placement density.

| Run | Change | ss_100C_1v60 | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | Violations | Flow CPU time |
|---|---|---|---|---|---|---|---|
| 1 | first carry-save loop | -3.832 ns | -5.913 ns | +0.156 ns | +0.170 ns | 3 (limits) | 19.1 min |
| 2 | x3 constant at the third level, decision registered in fts_ciff | -3.258 ns | -5.635 ns | +0.151 ns | +0.165 ns | 5 (limits) | 21.7 min |
| 3 | run 2 with PLACE_DENSITY 0.36 | -3.576 ns | -5.896 ns | +0.151 ns | +0.165 ns | 0 | 23.2 min |

Every failing path of the three runs lies in fts_stim_source. The loop itself meets setup at both slow libraries:

| Run | Worst loop endpoint at ss_n40C_1v60 | Worst loop endpoint at ss_100C_1v60 |
|---|---|---|
| 1 | tap[0] from the decision, +0.11 ns | x3_sum[18], +1.35 ns |
| 2 | partial_a[18], +0.53 ns | x3_sum[19], +1.57 ns |
| 3 | partial_a[7], +0.15 ns | partial_a[7], +1.23 ns |

In run 1 the x3 path was set by its constant, which joined at the first level behind 2.9 ns of wrap and select logic, and the decision path by the tap register's pattern select after the sign. Run 2 moved the constant and registered the decision. The limit violations of runs 1 and 2 sit on weak cells of the source's sine table, between the phase and magnitude registers. Run 3 spread the cells to ease routing, but detailed routing started from as many violations (2320) and took longer, so flow/config.mk keeps a density of 0.45. The routed picture is from run 2.

## The sources

With the loop meeting setup, the failing paths at ss_n40C_1v60 lay in fts_stim_source, which the loop's −13.95 ns had hidden:

| Endpoints at ss_n40C_1v60, run 2 | Slack | Cause |
|---|---|---|
| product_low, product_high | -5.64 ns | 15 x 8 products of the sine amplitude in one cycle |
| phase | -2.86 ns | 24-bit phase accumulator, a ripple of full adders at 1.0 ns a bit |
| ramp, rising | -2.35 ns | 18-bit ramp sum and its clamp |

We kept the sources' function and timing exactly, so the reference and the vectors did not change:

- The byte products are registered as the sum and carry vectors of a four-level 3:2 tree. All rows are positive and the product is under 2**23, so no vector wraps.
- The next stage compresses the four vectors to two and adds them. The phase, ramp and product sums are Kogge-Stone trees written in vector operations, with a carry input for the ramp's subtraction.

| Run | Change | ss_100C_1v60 | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | Violations | Flow CPU time |
|---|---|---|---|---|---|---|---|
| 4 | run 2 with the sources above | -0.833 ns | -2.555 ns | +0.140 ns | +0.154 ns | 0 | 24.8 min |
| 5 | run 4 without the kit's full-adder cells in the mapping | +1.036 ns | +0.319 ns | +0.142 ns | +0.156 ns | 0 | 27.4 min |

In run 4 the phase path still went through a chain of full-adder carries (fa_2, about 1.0 ns each) and half adders. The flow's adder extraction matches every prefix level, because g | p & g' of the first level is the majority of a, b and the carry below, so it turned the Kogge-Stone tree back into a ripple chain. Run 5 leaves ADDER_MAP_FILE empty in flow/config.mk, so ABC maps the compressors and carry trees from gates. Setup then holds at both slow libraries with the phase accumulator as the worst path at ss_n40C_1v60, and the loop's trees are faster than with full-adder cells.

## Routing effort

Run 5 took 27.4 CPU-minutes, over the 19.5-minute limit, and 21 of them were detailed routing, which started from about 3400 violations, mostly met1 shorts, and needed five iterations. Two runs of run 5's RTL at once, each from a clean clone, tried the usual levers:

| Run | Change from run 5 | ss_100C_1v60 | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | Violations | Flow CPU time |
|---|---|---|---|---|---|---|---|
| 6 | cell padding of 2 sites in global and 1 in detailed placement | +0.977 ns | +0.333 ns | +0.145 ns | +0.158 ns | 0 | 12.7 min |
| 7 | core utilization 20%, placement density 0.30 | +1.067 ns | +0.155 ns | +0.142 ns | +0.159 ns | 5 (limits) | 19.1 min |

Padding gave the router room for pin access between the small compressor cells: it started from 2253 violations and was down to 31 after four iterations. flow/config.mk keeps the padding of run 6, and the routed picture is from that run. The previous loop's flow took 7.3 CPU-minutes in CI.

## Simulation time

Icarus takes about 0.2 us for each XOR of a vector and about 1 us for each function call, so the 38 compressors of the loop cost more than the few wide sums of the previous RTL. The compressor is a macro and the trees sit in one always_comb block, which Icarus runs once a cycle, but the module still takes 69 us a cycle against 40 us before.

| Run | Before | Carry-save loop | With the sources' sums |
|---|---|---|---|
| tests/test_stim_rtl.py | 6.6 s | 11.1 s | 19.8 s |
| `make logic` | 8.6 s | 13.1 s | 16.6 s |
| tests/test_logic.py | 35.1 s | 55.9 s | 82.1 s |

The last column was measured while the flow ran on two other cores. Run one after the other on the same machine, the logic bench took 16.8 s with the earlier sources and 18.5 s with the new ones. The simulation time stays on the pending list.

A second pair of runs, back to back on a busier machine, read 8.3 s against 12.1 s for the RTL tests and 9.7 s against 15.8 s for the logic bench. The test run prints its time per test file, and benches/logic.py prints its own time on stderr.
