# furtapstim datasheet

furtapstim is a test stimulus DAC for on-die monitor ADCs. A third-order CIFF delta-sigma modulator in fts_stim turns a DC level, a ramp or a sine into a one-bit stream at 100 MHz. A 16-tap semi-digital FIR filter turns the stream back into an analog signal: each stage of the tap register steers a weighted group of PMOS unit current cells to one of the two summing nodes of a transimpedance amplifier. The amplifier's R_f and C_f add one pole near 3 MHz. The out-of-band quantization noise that is left, about 1% of full scale rms, is averaged away by the ADC test.

## Operation

After reset fts_stim holds `settle` high for 2^14 cycles (164 us at 100 MHz). While it is high, the bias filter is bypassed so that the bias lines reach their value quickly. Once it falls, vbp and vbc are held through a filter with its pole below 1 Hz, which removes the noise of the bias chain from the output. A change of the trim code starts the settle period again, so a trim search must wait for `settle` to fall before it reads the full scale.

A full-scale code drives the modulator with u = +-0.75, and the mean differential output is u times I_tot times R_f. The trim scales I_tot in 63 equal steps. The tap register resets to 0x5555, which puts half of the units on each side, so the output starts at mid-scale.

## Tap weights

The 16 taps carry 1, 3, 7, 13, 20, 27, 32, 35, 35, 32, 27, 20, 13, 7, 3 and 1 units of about 1 uA (276 units in all). Their ideal response is 48.4 dB down everywhere above 20 MHz (`python3 -m furtapstim.weights`).

## Blocks

| Block | Devices | Main choices |
|---|---|---|
| fts_bias | 378 MOSFETs | 10 uA reference, 120-unit base and 63 thermometer units of 65 nA with row and column decoding in transistors, cascoded replica for vbp, pseudo-resistor and 22.5 pF filter with settle bypass, 10 uA to the TIA |
| fts_array | 64 MOSFETs | pfet_01v8 unit sources 4/8 per unit, one lvt cascode and one lvt switch pair a tap |
| fts_drivers | 290 MOSFETs | latch transparent while clk is low with symmetric set and reset stacks, buffers that pull down 2.5 times harder than up, so dp and dn cross low |
| fts_tia | 35 devices | lvt PMOS input pair at 400 uA, NMOS loads 160/2, NMOS common-source second stage, CMFB on the second-stage PMOS loads, 10 pF Miller capacitors, R_f 2.5 kohm and R_c 1.7 kohm of res_high_po, C_f 21 pF |

## Results

Schematic, CI run of 2026-12-20 (`signoff run signoff/furtapstim.toml`). Noise is a `.noise` estimate.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Full-scale error after trim | 0.193% (code 27) | 0.205% (code 13) | 0.171% (code 44) | +-0.5% |
| Full-scale error at the middle code | +3.25% | +14.05% | -7.56% | reported |
| In-band output noise | 17.1 to 17.2 uV | 17.0 to 17.2 uV | 18.5 to 18.6 uV | 20 uV |
| TIA differential phase margin | 66.7 deg | 67.6 deg | 67.1 deg | 55 deg |
| CMFB phase margin | 85.6 deg | 91.4 deg | 79.5 deg | 50 deg |
| ISI, 0101 against 0011 | 0.0026% | 0.0059% | 0.0014% | 0.02% FS |
| Drivers' rise-to-fall skew | 0.9 ps | 1.7 ps | 0.6 ps | 4 ps share |
| Start-up common-mode error (zero, outputs high, late inputs) | 3.4, 3.4, 131.6 mV | 8.8, 20.7, 119.8 mV | 0.06, 0.08, 32.5 mV | 20 mV |
| In-band SNDR, -3 dBFS tone | 90.7 dB | | | 74 dB |
| Power, analog blocks and drivers | 2.55 mW | | | 4 mW |

The trim rows hold over 20 mismatch samples at each corner: at least 20.53% down and 20.53% up, and no step above 0.676%. The noise rows give two values because the bench reads a balanced state and a state near full scale; the bias chain adds 0.9 uV at full scale through its filter.

The start-up row is not met. With iref and vcm arriving 1 us after the supply, the 10 uA reference needs several microseconds to charge the gates of its mirror copies, and the output common mode is still off when it is read.

![Tone at tt](tone.png)

## Trim

The trim current is 120 base units plus one of 63 thermometer units for each code, against a reference of 153.5 units, so code 0 gives -20.7% and code 63 gives +20.7% of the middle value in steps of 0.65%. The fullscale bench picks the code at each corner from a DC sweep of the array current and one static full-scale point, then moves it by the gain of a transient at that code if that would bring it closer.

![Trim](trim.png)
