# furtapstim datasheet

furtapstim is a test stimulus DAC for on-die monitor ADCs. A third-order CIFF delta-sigma modulator in fts_stim turns a DC level, a ramp or a sine into a one-bit stream at 100 MHz. A 16-tap semi-digital FIR filter turns the stream back into an analog signal: each stage of the tap register steers a weighted group of PMOS unit current cells to one of the two summing nodes of a transimpedance amplifier. The amplifier's R_f and C_f add one pole near 3 MHz. The out-of-band quantization noise that is left, about 1% of full scale rms, decides which ADC tests the stimulus suits (ADC test use).

## Operation

After reset fts_stim holds `settle` high for 2^14 cycles (164 us at 100 MHz). While it is high, the bias filter is bypassed so that the bias lines reach their value quickly. Once it falls, vbp and vbc are held through a filter with its pole below 1 Hz, which removes the noise of the bias chain from the output. A change of the trim code starts the settle period again, so a trim search must wait for `settle` to fall before it reads the full scale.

`settle` must be high while vdd rises. fts_stim holds it high while rst_n is low, so hold rst_n low until vdd is up; if the logic is already out of reset when vdd rises, change the trim code once vdd is up, which starts the settle period again. With settle low during power-up the filter capacitor from vbp to vdd (22.5 pF) carries vbp up with the supply and only the pseudo-resistor pulls it down, with the filter's pole at 0.013 Hz at tt and below 1 Hz at every corner, so the array stays off. In hand runs of the trim bench's deck with a 10 us supply ramp (doc/runs/reference_power_up_drift.md, on 6f887b4, the bias's schematic with the extracted array), the array carried at most 1.6 nA 500 us later with settle low, at tt, slow and fast, against 280 to 287 uA with settle high, within 0.01% of its DC value 100 us after the ramp began.

A full-scale code drives the modulator with u = +-0.75, and the mean differential output is u times I_tot times R_f. The trim scales I_tot in 63 equal steps. The tap register resets to 0x5555, which puts half of the units on each side, so the output starts at mid-scale.

## Ports

fts_dac, the analog macro:

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply of the macro and its drivers |
| iref | in | reference current, pushed into the pin; the figures hold for 10.11 uA at tt (see Trim) |
| trim_on[62:0] | in | full-scale trim lines from fts_stim, unit k on while line k is high |
| settle | in | bypasses the bias filter while high (from fts_stim) |
| clk | in | 100 MHz clock; the switches move on its falling edge |
| tap[15:0] | in | tap register of fts_stim, tap[0] newest |
| vcm | in | output common-mode reference, 0.9 V |
| outp, outn | out | differential output, 1.0 Vpp at full scale into 10 pF each |

fts_stim, the stimulus logic (rtl/fts_stim.sv):

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, asynchronous active-low reset |
| mode[1:0] | in | 0 DC, 1 triangle ramp, 2 sine, 3 four-bit pattern |
| dc_level[15:0] | in | signed DC code, u = 0.75 * dc_level / 2^15 |
| ramp_step[15:0] | in | ramp increment a cycle |
| sine_step[23:0] | in | sine frequency, fs * sine_step / 2^24 |
| sine_amplitude[15:0] | in | sine amplitude, 2^16 is full scale (46396 for -3 dBFS) |
| pattern[3:0] | in | bit pattern repeated into the tap register, pattern[3] first |
| trim[5:0] | in | full-scale trim code, asynchronous |
| tap[15:0] | out | tap register, reset to 0x5555 |
| settle | out | high for 2^14 cycles after reset and after every trim change |
| trim_on[62:0] | out | thermometer decode of trim, by gates alone |

The settings are static during a run. The trim pins pass a two-flop synchroniser before the change detector that restarts settle, while trim_on follows them directly, so the bias holds its code from power-up.

## Tap weights

The 16 taps carry 1, 3, 7, 13, 20, 27, 32, 35, 35, 32, 27, 20, 13, 7, 3 and 1 units of about 1 uA (276 units in all). Their ideal response is 48.4 dB down everywhere above 20 MHz (`python3 -m furtapstim.weights`).

## Blocks

| Block | Devices | Main choices |
|---|---|---|
| fts_bias | 147 MOSFETs | 10 uA reference into 52 units, 123-unit base and 63 thermometer units, each behind one switch driven by a trim line of fts_stim, cascoded replica for vbp, pseudo-resistor and 22.5 pF filter with settle bypass, 10 uA to the TIA and 10 uA (ibrz) to the drivers' pulse timer, start-up device on the NMOS gate bus |
| fts_array | 64 MOSFETs (schematic), 276 unit sources and 88 dummies drawn | pfet_01v8 unit sources 4/8 per unit in a common centroid, one lvt cascode and one lvt switch pair a tap, drawn by layout/fts_array.tcl |
| fts_drivers | 370 MOSFETs, one MIM capacitor | one return-to-both-on pulse timed by 80 uA charging 35 fF, latches transparent while clk is low behind a NOR that shuts them straight from the rising clock, NOR output stages that hold both switch gates low during the pulse |
| fts_tia | 35 devices | lvt PMOS input pair 768/1 each on a 690 uA tail, NMOS loads 320/2, NMOS common-source second stage, CMFB on the second-stage PMOS loads, 20 pF Miller capacitors, R_f 2.5 kohm and R_c 1.7 kohm of res_high_po, C_f 21 pF |

## Drivers

At every falling clock edge fts_drivers pulls both switch gates of every tap low for t_rz, so both PMOS switches conduct and each carries about half of the tap's current. At the end of the pulse the gate of the side that the new bit turns off rises. Every tap therefore makes the same two moves in every cycle, from its old state to both-on and from both-on to its new state. The charge of each move depends on one bit only, so the switching error becomes gain, offset and a one-cycle FIR term, and the threshold mismatch of a switch pair no longer leaves a charge that follows the stream's edge density.

The pulse starts when clk falls and ends when a 35 fF cap_mim_m3_1 capacitor, charged by 80 uA mirrored from the 10 uA that fts_bias sinks at ibrz, reaches the trip of an inverter. The trip follows vdd, which offsets the capacitor's spread at the slow and fast corners, where high capacitance comes with 1.62 V and low capacitance with 1.98 V. Each tap's latch is transparent while clk is low. It opens two inverter stages after the falling edge, as the pulse rises, and shuts straight from the rising edge, before the tap register's new outputs arrive. Its outputs reach the switch gates through NOR stages whose other input is the pulse.

The pulse takes about 3.6% of the full scale at tt. The unit current is raised for it through the reference mirror and the trim's base, not through R_f, which would add noise. The drivers bench (benches/drivers.sp, every tap toggling every cycle, the array and bias as the load) prints t_rz, the margin by which the pulse is up before any latch output leaves its rail and the margin by which it ends after the last latch output has settled, the least over the taps, and the skew of the switch drive.

## Results

CI run of 2026-12-22 on a clean clone of 0dfab34 (`signoff run signoff/furtapstim.toml` and `signoff run signoff/fts_array.toml`); the CI run on 18f088a read the same figures, and both configurations end there in SIGNOFF PASS. The transistor rows simulate fts_bias, fts_drivers and fts_tia from their schematics and the array from the merged extraction of its layout ("extracted" below). The model rows use fts_dac_model with parameters from block simulations of the same netlists at the same corner and seed ("model"). Noise is a `.noise` estimate. Mismatch rows give the worst of 20 fixed seeds.

| Figure | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Full-scale error after trim, benches' reference (see Trim) | extracted | -0.224% (code 26) | -0.275% (code 12) | -0.097% (code 43) | +-0.5% |
| Full-scale error at the middle code, clocked, benches' reference | extracted | +3.44% | +14.03% | -6.99% | reported |
| Trim range down and up, least of 20 samples | extracted | 20.25%, 20.23% | 20.21%, 20.15% | 20.27%, 20.25% | 20% |
| Largest trim step of 20 samples | extracted | 0.663% | 0.664% | 0.661% | 0.7% |
| In-band output noise, balanced and near full scale, at 100 C and 1.62 V (the worst of 0 and 100 C and 1.62 and 1.98 V) | extracted, .noise | 17.6, 17.8 uV | 18.7, 18.9 uV | 16.4, 16.6 uV | 20 uV |
| TIA differential phase margin | extracted | 72.8 deg | 75.5 deg | 69.5 deg | 55 deg |
| CMFB phase margin | extracted | 93.1 deg | 99.9 deg | 85.8 deg | 50 deg |
| ISI, 0101 against 0011 | extracted | 0.0066% | 0.0045% | 0.0072% | 0.02% FS |
| Drivers' rise-to-fall skew | schematic | 0.52 ps | 0.79 ps | 0.40 ps | 4 ps share |
| Return-to-both-on pulse t_rz | schematic | 0.57 ns | 0.65 ns | 0.53 ns | reported |
| Pulse up before a latch output moves, least over the taps | schematic | 80 ps | 137 ps | 47 ps | 0 (own row) |
| Pulse ends after the latch outputs settle, least over the taps | schematic | 367 ps | 333 ps | 376 ps | 0 (own row) |
| Start-up common-mode error (zero, outputs high, late inputs) | extracted | 1.76, 1.76, 1.70 mV | 1.55, 1.56, 1.77 mV | 2.11, 2.11, 2.12 mV | 20 mV |
| In-band SNDR, -3 dBFS tone | extracted | 82.6 dB | | | 74 dB |
| Power, analog blocks and drivers | extracted | 3.51 mW | | | 4 mW |
| SNDR, -3 dBFS tone, worst of 20 seeds | model | 76.1 dB | 76.6 dB | 77.6 dB | 74 dB |
| FIR stopband of the measured tap currents, worst of 20 seeds | model | 47.11 dB | 47.07 dB | 47.24 dB | 50 dB (stretch) |
| Mean of model and transistors over a 200-cycle ramp | model and extracted | 0.024% | 0.040% | 0.032% | 0.5% FS |
| Logic bench failures, unknown outputs after reset | Icarus | 0, 0 | | | 0, 0 |
| Violations of the routed fts_stim | OpenROAD | 0 | | | 0 |
| Setup slack, worst of ss_100C_1v60 and ss_n40C_1v60 | OpenROAD, 5% derate | 0.333 ns | | | 0 |
| Hold slack, worst of ff_n40C_1v95 and ff_100C_1v95 | OpenROAD, 5% derate | 0.145 ns | | | 0 |
| FIR stopband of the extracted array's tap currents | extracted | 48.39 dB | 48.39 dB | 48.39 dB | 47.4 dB (own row) |

Over 20 mismatch seeds the model's SNDR spreads from 76.1 to 83.4 dB at tt, 76.6 to 84.9 dB at slow and 77.6 to 82.4 dB at fast, and its transition term q stays within 1.09 fC of zero (the row needs 1.5 fC). With the first drivers, which switched a tap only when its bit changed, the worst seeds read 68.3, 66.2 and 70.8 dB (doc/notes/34-mismatch-isi.md). The isi bench on transistors with 20 mismatch samples at tt and 6 at slow and fast reads at most 0.0124% FS (doc/runs/isi_mismatch.md). The model's held charges put the pulse's loss at 2.2% to 4.5% of full scale over the seeds, and the model agrees with the transistors within 0.040% FS at every corner. The setup slack of fts_stim is met with the carry-save loop and the sources' prefix sums, with the phase accumulator as the worst path at ss_n40C_1v60 (doc/notes/43-carry-save-loop.md).

With the first drivers the tone read 90.8 dB at tt on the array's schematic and 79.7 dB on its extraction, which lost 10 dB through the coupling of the array's gate lines into its switch and drain nodes (doc/notes/31-switch-gate-coupling.md). The return to both-on makes that coupling linear, and the tone on the extraction read 81.7 dB with the previous loop's bitstream (doc/notes/41-tone-isi-before-after.md) and 82.6 dB with the carry-save loop's and the TIA's present first stage.

The noise rows give two values because the bench reads a balanced state and a state near full scale. The bench integrates the output density from 1 kHz to exactly 390 kHz at both ends of the supply and temperature ranges at each corner, twelve points; 100 C and 1.62 V is the worst at every corner, and 0 C reads at most 16.0 uV. The bias chain adds at most 2.1 uV at full scale through its filter. The TIA's first stage runs at twice the current and width that it had before the row was held at 100 C (doc/notes/44-noise-at-100c.md).

![Tone at tt](tone.png)

The model's tone at tt (seed 1) and the transistors' tone, each with its in-band SNDR:

![Model and transistor tone](tone_model.png)

The ramp of the agree bench at tt, model against transistors, with the 200-cycle window that the bench averages:

![Ramp](ramp.png)

The output noise density at the noise row's worst point, slow with 1.62 V and 100 C, with balanced taps (a .noise estimate):

![Noise](noise.png)

## ADC test use

A monitor ADC that samples at 100 MHz folds everything from 390.625 kHz to 50 MHz into its own band, so the quantization noise that the FIR and the TIA's poles leave above the band adds to every sample. The model bench prints the rms of this residual over the model's per-cycle output samples in three cases, each over 2^16 cycles:

- a triangle ramp of ramp step 2, which passes the full scale once up and once down in the record (`ramp_oob_residual_mv`, and `ramp_oob_residual_lsb` in LSB of a 12-bit ADC whose range is the ramp's span);
- the same ramp while it is within 64 codes of mid-scale (`ramp_mid_residual_lsb`);
- the -3 dBFS tone at fs/1024 (`oob_residual_mv`).

We give the ramp's figures, because a histogram test drives the ADC with a ramp. The tone's residual reads about 6% below the ramp's at every corner (at most 10.01, 9.44 and 10.49 mV). The figures come from the model, with parameters from block simulations at the middle trim code, in the CI run of 2026-12-22 on a clean clone of 0dfab34 (the model bench, 20 mismatch seeds a corner). Each is the largest of the 20 seeds, which spread by less than 2%. The LSB is 1.0 V / 4096 = 244 uV. Trim scales the residual with the full scale, so the LSB rows hold after trim, while the millivolts are those of the middle code.

| Figure | Source | tt | slow | fast |
|---|---|---|---|---|
| Residual of the ramp, rms from 390.625 kHz to 50 MHz, middle trim code | model | 10.61 mV | 10.00 mV | 11.13 mV |
| Residual of the ramp after trim | model | 42.0 LSB | 35.8 LSB | 49.0 LSB |
| Residual of the ramp within 64 codes of mid-scale, after trim | model | 27.3 LSB | 23.3 LSB | 31.9 LSB |

A ramp histogram (code density) test is not biased by the residual away from the ends of the range, as long as the residual's distribution does not change with the level. Every sample is then the ramp's level plus a draw from the same distribution, and the density of the sum is the ramp's uniform density convolved with that distribution. The result is uniform again wherever the ramp runs on by a few residual rms past the code on both sides, so each code's count stays proportional to its width and the residual acts as dither. Within about three residual rms of either end (up to 145 LSB at fast, 3.5% of the range) the density falls off, so those codes must be left out, or the ramp must pass the ADC's range by that much.

The modulator's residual does change with the level near mid-scale, where it falls to about two thirds of its value elsewhere, and a histogram collects more samples where the residual is smaller. We checked its size by hand with the parameters of tt seed 1 from the CI run on 87f64f2, running 2^18 cycles of the model for each of ramp steps 1, 2 and 3 and reading them with an ideal 12-bit quantizer that spans the ramp. Around mid-scale the counts averaged over 32 codes rose by up to 16%, and the integral of the code widths showed a bump of about 8 LSB. The counts averaged over 128 codes followed the same pattern for the three ramp steps (correlation 0.9), so more ramps will not average it away. DNL and INL read by a histogram within about 100 codes of mid-scale carry this error.

A method that counts the samples between code transitions is biased. It takes the number of samples that the ramp spends between two transitions as the width of the code, which holds only while the output code passes each transition once. With a residual of 35 to 48 LSB rms, the code changes in 97% of the samples, by 14 codes rms from one sample to the next (the tt seed-1 ramp of the CI run on 87f64f2, by hand), so the counted intervals follow the residual and not the code widths. Averaging over more ramps leaves this error in place, because it lies in what is counted. That method needs a residual well below one LSB.

## Model

fts_dac_model (model/fts_dac_model.sv) is a cycle-based real-number model of the array and the TIA. On every rising clock edge it takes the tap word that was held during the cycle and forms:

- the differential current, with tap_on[k] into sump for every tap at 1 and tap_off[k] into sumn for every tap at 0;
- the charge of every tap in every cycle, spread over the period: charge_00[k], charge_01[k], charge_10[k] or charge_11[k] by the tap's old and new bit, because each tap passes through both-on at every falling clock edge, whether its bit changes or not;
- the TIA's transresistance times two real poles, run as an exact zero-order-hold filter of the cycle's current, with the output at the end of the cycle and its mean over the cycle;
- a seeded Gaussian noise sample of sqrt(128) times the in-band rms, because a white sequence at 100 MHz puts only 1/128 of its power below 390.625 kHz.

The parameters come from block simulations at the corner and seed (python/furtapstim/blocks.py), in two ngspice runs of bias, array and TIA with a 0 V ammeter on each summing node:

| Parameter | Block simulation |
|---|---|
| tap_on, tap_off | DC sweep of the reset pattern and its 16 single flips, switch gates driven at the rails, reltol 1e-6 |
| DC levels of the held runs | two more DC points, every tap at 0 and every tap at 1 |
| transresistance, offset | straight line through the differential output of the 19 DC points |
| poles | fit of two real poles to the closed-loop transimpedance from 10 kHz to 10 MHz (AC) |
| noise_inband | `.noise` of the differential output from 1 kHz to 390.625 kHz with balanced taps (an estimate) |
| charge_00, charge_01, charge_10, charge_11 | three transient runs with the drivers, the clock through a kit buffer and the tap pins through 50 ohm, each from its own operating point: every tap held at 0 for four cycles, every tap held at 1 for four cycles, and 10 cycles from the reset pattern with all taps toggling every cycle and then every other cycle |

With a' = 2a - 1 and b' = 2b - 1 for the old bit a and the new bit b, a tap's charge is Q_k(a,b) = c0 + c1 a' + c2 b' + c3 a'b'. The term c2 holds the current lost while both switches conduct, c1 is a one-cycle FIR term, c0 an offset and c3 the transition term, whose sum over the taps, q = -2 sum c3, sets the model's distortion. Only sums over the taps enter the mean output, and only the transition term makes distortion, so the bench measures sums. The mean of each held run over its last two cycles, less the DC level of the same state, gives the sums of Q(0,0) and Q(1,1), and so the current lost to both-on. The held runs start held, because a step of the whole scale swings the summing nodes by up to 210 mV on the TIA's 58 ns pole and leaves a tail that the windows of a single run would count (doc/notes/40-model-agreement-fast.md). The transition term is about a femtocoulomb, under 1% of the charges it would be formed from, so q is measured directly from the two toggle patterns, which have equal density and keep the output near mid-scale: over four cycles their charges differ by 2q. Each sum is shared among the taps by current. The split of Q(0,1) + Q(1,0) between its two charges is a first difference of each tap's bit, which moves neither the mean output nor the distortion; it is not measured, and the two take half each. The model bench prints q as net_charge_fc. The checks of this method are recorded in doc/runs/model_checks.md. The model sees only the charge that enters the summing nodes: at tt without mismatch its own 0101 against 0011 figure is 0.0084% (seed 1, by hand).

The model bench (benches/model.py) runs the block simulations and then the model in Icarus for 2^16 cycles of a -3 dBFS tone at fs/1024, whose tap stream comes from the modulator's numpy reference (the logic bench holds it bit for bit against fts_stim), and prints the in-band SNDR, the tone's level, the out-of-band residual of the tone and of a ramp (ADC test use), the FIR stopband of the measured tap currents and the model's parameters. The agree bench (benches/agree.py) runs the whole transistor DAC with a ramp from fts_stim in d_cosim, passes its recorded tap stream through the model with parameters from its own block simulations, and compares the mean outputs over 200 cycles after 60 cycles of settling.

## Stimulus logic

fts_stim (rtl/) holds the sources, the modulator, the settle timer, the trim decoder and the tap register.

- The sources give one registered sample a cycle: the DC code, a triangle ramp that turns at the 16-bit limits, or a sine from a 256-entry quarter-wave table (rtl/fts_sine_rom.sv, generated by `python3 -m furtapstim.ciff --rom`) scaled by the amplitude in two pipeline stages. The byte products of the amplitude are registered as carry-save pairs, and the phase, ramp and product sums are Kogge-Stone trees written in vector operations, because the stock synthesis maps + to a ripple chain of full adders. Their latency does not matter to any bench, because every bench records the tap stream.
- fts_ciff is a third-order CIFF loop with one resonator (feedforward 67, 29 and 453 in 64ths, resonator 3/64, direct input path 384/64) and a one-bit quantizer. Its noise transfer function, stability over the input range and in-band SQNR (96 dB for a -3 dBFS tone with integer arithmetic) are held by tests/test_ciff.py against the numpy reference in python/furtapstim/ciff.py, which matches the RTL bit for bit.
- The loop's states x1, 2 x2 and 2 x3 (x3 with 7 more fractional bits) are 29-bit carry-save pairs, so no carry ripples inside a state update. They run two decisions behind the loop, and the bit of two cycles ago enters all three as a select between constants. The quantizer sums its 22 vectors into four registered ones in one cycle and takes the sign from a parallel-prefix carry tree over 19 bits in the next, with the previous bit's term added there. The wrap of the x3 pair, which the resonator and the quantizer read shifted right, is corrected from the top bits of its two vectors (doc/notes/43-carry-save-loop.md). The reference follows the same vectors.
- The tap register resets to 0x5555, so the output starts at mid-scale.

The logic bench (tb/fts_logic_tb.sv, run by benches/logic.py in Icarus) compares the bitstream with the reference vectors in tests/cases/logic/ (DC at both ends and at zero, a ramp, a tone and the four patterns, written by `python -m furtapstim.vectors`), checks settle after reset and after a trim change, checks every integrator against its width over long full-scale DC runs, and checks the model's output level for the DC codes with ideal parameters. The reset test (tb/fts_reset_tb.sv) starts every register unknown, holds reset for four cycles and counts unknown output bits over the following cycles in each mode.

The stock OpenROAD flow (flow/, `make flow`) places and routes fts_stim on sky130hd at 100 MHz with setup repaired against ss_n40C_1v60 and hold against ff_100C_1v95, then flow/sta.tcl times the routed design with its parasitics at four libraries with a 5% derate. The static settings are bounded at four periods without a hold check, trim and rst_n at one period, and tap and settle leave with 5.5 ns of output delay, because the driver latches open on the falling edge. The kit's full-adder cells are kept out of the mapping, because the flow's adder extraction turns the written-out carry trees back into ripple chains of them, and cells are padded by two sites in global and one in detailed placement for pin access (doc/notes/43-carry-save-loop.md). The flow took 14.6 CPU-minutes in the CI run on 87f64f2.

![Routed fts_stim](fts_stim_routed.png)

## Start-up

The NMOS gate bus of the bias block carries about 100 pF of mirror gates, which the 10 uA reference alone charges in several microseconds. A start-up follower (MSN, an lvt NMOS behind 10 kohm of res_high_po) sources about 100 uA into the bus while a sense copy of the bus (MSS, 9 units) carries less than a reference current of about 1 uA, and is cut off once the bus is up. The reference is an NMOS with its gate at vdd through a 4:1 PMOS mirror, whose current spreads by only 1.42 times from ss to ff, so the follower turns off at 0.49 to 0.70 of the final bus current at every corner. With the bus up, the follower's gate sits at 40 to 85 mV and it leaks in the femtoampere range (20 mismatch seeds at ss and ff). These figures come from design runs of the bias block's schematic before its trim decoder moved into fts_stim, which left the start-up devices unchanged, and were not run again. The TIA and cascode-bias copies, which set no trim ratio, were shortened from 2/20 to 2/10 units, so they load the bus less. The mirror ratios of the trim are unchanged.

The start-up bench ramps the supply from 0 V in 1 us with the clock running, the stimulus held in reset and settle high, and reads the output common-mode error 2 us after the last input arrives. It starts once from zero, once with both outputs held at the ramping supply through 100 ohm and released at 1 us, and once with iref and vcm arriving 1 us after the supply. In the late start it also reads the NMOS gate bus and the TIA's bias 1.5 us after iref, in percent of the current that each sets.

## Drawn array

fts_array is drawn by one Magic Tcl script (`make layout`), from a table of unit positions that the script computes. It is 270.0 um by 108.1 um.

- The 276 unit sources (pfet_01v8, 4 um by 8 um) sit in a grid of 24 by 12 active slots at a pitch of 9.43 um by 5.66 um, with a ring of dummy units on every side (26 by 14 slots in all). The 12 spare active slots are dummies too. Every dummy has its gate, source and drain at vdd.
- Units pair up through the centre, and the one unpaired unit of an odd tap sits next to the centre opposite its mirror tap, so every tap's centroid lies within half a pitch of the grid's centre (taps 0 and 15 at 0.5 pitch, the others at 0.17 pitch or less).
- Each unit's drain runs in metal2 over its own unit to its tap's metal3 track in that column. The tracks end on 16 buses below the grid, which feed the row of 16 tap slices (cascode, then the two switches) in tap order. In each slice node c has a second metal1 bar above the dn gate strip, matching the cascode's drain bar above the dp strip, so the two gate lines couple equally into it (doc/notes/31-switch-gate-coupling.md). vbc runs above the row and sump and sumn below it, the full length of the row.
- The vdd mesh (metal1 on every column boundary, via stacks in every row and 3 um metal4 straps to a metal4 strap along the top edge) keeps the estimated drop from the pin to the farthest unit at 19.3 uV, against 0.1 mV.
- Under a linear gradient of 1% per 100 um the FIR stopband stays at 48.39 dB in x and in y, the ideal value.

The drawn array is DRC clean in Magic's full rules and in the kit's KLayout deck, and matches its schematic in LVS (64 devices and 37 ports). Magic's flat extraction holds 1192 MOSFETs, one for each finger, and 6.90 pF of wiring capacitance. python/furtapstim/merge.py merges each tap's parallel devices into one device of the summed width, drops the 88 shorted dummies and keeps all 577 capacitors, which gives the schematic's 64 MOSFETs. The array's own configuration (signoff/fts_array.toml) judges the FIR stopband of the 16 tap currents of the extraction at every corner. A planted fault that moves one tap-7 unit's drain onto the track of tap 8 is caught by LVS.

![Drawn array](fts_array_layout.png)

The DAC's transistor benches simulate this merged extraction. Its first version lost 34 dB of SNDR in the tone because node c coupled more to dp than to dn in every slice. The second c bar fixed that (doc/notes/30-extracted-array-tone.md and 31-switch-gate-coupling.md).

## Trim

The trim current is 123 base units plus one of 63 thermometer units for each code, each unit behind its own switch on one trim line of fts_stim. The middle value, the mean of codes 31 and 32, is 154.5 units, so code 0 gives -20.4% and code 63 gives +20.4% of the middle value in steps of 0.65%. The drivers' pulse takes about 3.6% of the full scale at tt, which no DC solution sees, so the fullscale bench picks the code at each corner from a DC sweep of the array current and one static full-scale point, scaled by the clocked ratio of a 17-cycle transient of bias, drivers and array with every tap on one side. It then runs the whole DAC at that code and moves the code once more if the measured gain shows another code closer.

The codes and errors hold for the benches' reference: a 10 uA source with 10 Mohm in parallel, from vdd into iref, which puts 10.113 uA into the pin at tt, 10.092 uA at slow and 10.136 uA at fast (operating points of the trim bench's deck on 6f887b4, the bias's schematic with the extracted array, doc/runs/reference_power_up_drift.md). The full scale and the pre-trim error follow the pin current one for one. With exactly 10 uA into the pin the array current at the chosen code reads 1.11%, 0.91% and 1.33% lower, so by that ratio the middle-code errors fall by 1.0 to 1.2 points and the closest codes become two higher (28, 14 and 45). The whole DAC was not run with exactly 10 uA.

The code sets the full scale within 0.5% only at the temperature and supply where it was chosen, so trim again after either changes. In hand runs of the fullscale bench at tt (the same record; schematic blocks with the extracted array) the clocked middle-code error reads +1.56% at 0 C and 1.62 V and +8.34% at 100 C and 1.98 V, against +3.44% at 27 C and 1.8 V, and the bench chooses codes 29 and 20 against 26. By the ratio of those errors, code 26 held from 27 C and 1.8 V reads about -2.0% at the cold end and +4.5% at the hot end; the whole DAC was not run at a held code.

![Trim](trim.png)

With 300 mismatch samples at each corner (`make trim-mismatch`, doc/runs/trim_mismatch.md, schematic, trim lines from the code) the range is at least 20.19% down and 20.11% up, and the largest step is 0.667%, against 20% and 0.7% (run of 2026-12-21 on 39a4624, with the 123-unit base).

## Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges (`make crossings`, doc/runs/crossings.md, run of 2026-12-21 on cd2d7fa, schematics of bias, drivers and TIA with the merged extraction of the array): ss at 1.62 V and 0 C, ff at 1.62 V and 100 C, ss with low resistors and capacitors, and ff with high resistors and capacitors. Every row held, the pulse's margins included (t_rz from 0.51 to 0.65 ns). The full scale needs the widest trim at ff with high resistors, where the clocked middle code is 23.3% high and code 2 of 63 is chosen (gain error -0.160%). At ss with low resistors it is 13.8% low, code 56 is chosen and the gain error after trim is -0.192%. Both lie inside the trim's reach of -16.8% to +25.5% in that run, by 3.0 and 2.2 points.
