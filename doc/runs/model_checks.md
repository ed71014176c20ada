# Checks of the model's block simulations

These runs check the way the model bench takes its parameters, outside CI. Each was run once, by hand or with `signoff sim`, on the extracted array unless it says otherwise.

## Edge charges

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

tests/faults/tia_load_old_size.patch was applied to a copy. The model figures below were taken with kit buffers on the tap pins of the edge transient. `signoff sim ... noise` gave 19.9 uV at tt, 19.3 uV at slow and 22.3 uV at fast, so the noise row fails at fast. benches/model.py was then run by hand at the fast corner without mismatch (seed 1) on the clean and the patched netlists:

| Figure | Clean | With the fault |
|---|---|---|
| noise_uv | 18.93 | 22.55 |
| sndr_db | 77.92 | 76.99 |
| pole_mhz | 3.904 | 3.429 |
| second_pole_mhz | 14.22 | 19.87 |
