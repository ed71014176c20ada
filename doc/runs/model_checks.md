# Checks of the model's block simulations

These runs check the way the model bench takes its parameters, outside CI. Each was run once, by hand or with `signoff sim`, on the extracted array unless it says otherwise.

## Held runs and patterns

The edge transient is three runs of one deck (python/furtapstim/blocks.py): every tap at 0, every tap at 1, and the two toggle patterns from the reset pattern (doc/notes/40-model-agreement-fast.md). The deck that the agree bench wrote at fast without mismatch (`signoff sim signoff/furtapstim.toml agree --corner fast`, merged extraction of the array with the schematics of bias, drivers and TIA) was run again by hand at two tighter settings, each in one ngspice process:

| Transient | Points | Q(0,0) summed | Q(1,1) summed | q | CPU time |
|---|---|---|---|---|---|
| reltol 1e-3, step limit 1 ns (the bench) | 1338 | 90.341 fC | -89.884 fC | -0.651 fC | about 10 s |
| reltol 1e-4, step limit 0.2 ns | 3191 | 89.783 fC | -90.086 fC | -0.649 fC | 22 s |
| reltol 1e-5, step limit 0.1 ns | 6609 | 89.872 fC | -90.145 fC | -0.647 fC | 45 s |

The bench reads q within 0.004 fC of the tightest run and each held sum within 0.47 fC, 0.008% of the 5.75 pC that the whole scale carries in a period. The model's agreement with the transistors at fast was 0.0304% FS in that run.

## Four charges from per-tap flips (earlier schedule)

With return-to-both-on drivers every tap passes through both-on in every cycle. The first edge transient for the four charges windowed each tap's flip and flip back alone, before the two patterns; the schedule above replaced it. It was run by hand at tt without mismatch, on the merged extraction of the array with the schematics of bias, drivers and TIA as of 52eeb20, at the bench's settings and at two tighter ones, each in one ngspice process:

| Transient | Points | q | CPU time |
|---|---|---|---|
| reltol 1e-3, step limit 1 ns (the bench) | 3091 | -0.669 fC | 23 s |
| reltol 1e-4, step limit 0.2 ns | 7342 | -0.639 fC | 49 s |
| reltol 1e-5, step limit 0.1 ns | 15552 | -0.635 fC | 97 s |

The bench reads the transition term q within 0.035 fC of the tightest run, where 0.2 fC must be resolved. Its reference charge is within 0.001 fC, each tap's flip within 0.27 fC and each flip back within 0.57 fC. Seven nanoseconds after a large tap flips back, the differential current is still about 1% of that tap's step away from its DC level, in the tightest run as well, so a window's difference holds part of the tail of the flip before it. That error is linear in the bits and does not reach q.

The schedule was checked on the same kind of run:

- With one lead cycle instead of two before the fast pattern's window, q moved by 0.017 fC, and by 0.08 fC with the drivers of 263778a, so the bench keeps two.
- The slow pattern follows the fast one without a lead: with the drivers of 263778a, a lead of two cycles moved q by 0.002 fC.
- The reset pattern's charge from the first cycle after the operating point agreed with the next two cycles within 0.005 fC, with the same drivers.
- Tap pins changing with the clock's rising edge, to share its breakpoints, raced the latches of 5cef99d, which are transparent while the clock is low: q read +9 fC. Pins ramped across the whole high phase moved q by 0.2 fC, so the pins keep 100 ps edges.
- A smooth clock source without breakpoints halved the points but resolved the pulse so coarsely that single flips moved by tens of femtocoulombs.

The model bench at tt with its 20 mismatch seeds (`signoff sim signoff/furtapstim.toml model --corner tt -j 2`) read an SNDR of 74.33 to 83.65 dB, q from -1.379 to -0.057 fC and isi_pct from 0.0007 to 0.0175%. The 20 runs took 585 CPU-seconds with signoff's own work, 29 s a run. Run by hand without mismatch it read 78.67 dB, -0.669 fC and 0.0084% in 28 CPU-seconds. The agree bench at tt read 0.075% FS (transistors -371.70 mV, model -370.95 mV); with the four charges set to zero, the same tap stream through the model reads 0.87%, so the row holds only with the loss of both-on in the model.

## Rise and fall charges of the earlier drivers

The edge transient (python/furtapstim/blocks.py) runs at the default reltol of 1e-3 with KLU. The summed net charge of a rise and a fall over all taps, from the two toggle patterns, was compared at tt without mismatch:

| Transient | Net charge | CPU time |
|---|---|---|
| reltol 1e-3, step limit 0.2 ns | 0.26 fC | 27 s |
| reltol 1e-3, step limit 1 ns (the bench) | 0.375 fC | 20 s |
| reltol 1e-4, step limit 0.2 ns | 0.380 fC | 73 s |
| reltol 1e-5, step limit 0.2 ns | 0.384 fC | |

The runs at 1e-4 and 1e-5 used an earlier schedule with both edges of every tap windowed before the same patterns. The bench's settings are within 2% of the tightest run. The tap pins were then driven through 50 ohm instead of kit buffers, because they change while the latches are shut: the net charge read 0.426 fC, and the whole model run (`benches/model.py` by hand, tt, seed 1) took 20.7 s of CPU time instead of 33.5 s.

A single edge's window resolves that edge to about 1 fC. The sum of the windowed rise and fall of one tap, which should be the net, moved by up to 0.4 fC between tolerances and by several femtocoulombs with mismatch, so the bench takes only the summed net from the patterns and shares it among the taps by current (doc/notes/34-mismatch-isi.md).

## The model's ISI against the isi bench

The model bench prints the model's own 0101 against 0011 figure (`isi_pct`). Without mismatch, with kit buffers on the tap pins, it read 0.0024% at tt and 0.0074% at fast (seed 1), against the isi bench's 0.0066% and 0.0080% on transistors. With the bench as it is (tap pins through 50 ohm, changing mid-way through the clock's high phase) it read 0.0026% at tt, and the model's SNDR 82.5 dB. At tt the model sees only the charge that enters the summing nodes, from a short transient, and reads low.

With mismatch the isi bench was run at tt with 6 samples (`signoff sim` of a copy of signoff/furtapstim.toml, `--samples 6`): 0.0069, 0.0031, 0.0042, 0.0049, 0.0119 and 0.0262% FS. The spread confirms the mismatch ISI that the model shows. The isi bench run by hand with seed 19 read 0.0065%. Its deck lists the blocks in another order than the model's decks, so a seed draws other values for each device there.

## Second circuit fault

tests/faults/tia_load_old_size.patch was applied to a copy, when it took the loads from 160/2 to 40/1 at half today's first-stage current and the noise sweep ended at 354.8 kHz (doc/notes/44-noise-at-100c.md). The model figures below were taken with kit buffers on the tap pins of the edge transient. `signoff sim ... noise` gave 19.9 uV at tt, 19.3 uV at slow and 22.3 uV at fast, so the noise row fails at fast. benches/model.py was then run by hand at the fast corner without mismatch (seed 1) on the clean and the patched netlists:

| Figure | Clean | With the fault |
|---|---|---|
| noise_uv | 18.93 | 22.55 |
| sndr_db | 77.92 | 76.99 |
| pole_mhz | 3.904 | 3.429 |
| second_pole_mhz | 14.22 | 19.87 |
