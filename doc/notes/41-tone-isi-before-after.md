# Tone and ISI before and after the return to both-on

The first drivers moved a tap's switches only when its bit changed. The return-to-both-on drivers pass every tap through both-on at every falling clock edge (t_rz of 0.57 ns at tt). All figures below are on the merged extraction of the array with the schematics of bias, drivers and TIA.

| Figure | First drivers, CI run on b33c0ce | Return to both-on, CI run on d46e9ae |
|---|---|---|
| Tone SNDR at tt | 79.7 dB | 81.7 dB |
| Power at tt | 2.58 mW | 2.89 mW |
| ISI at tt, slow, fast, no mismatch | 0.0066%, 0.0029%, 0.0080% | 0.0066%, 0.0045%, 0.0072% |
| Model SNDR, worst of 20 seeds at tt, slow, fast | 68.3, 66.2, 70.8 dB | 75.9, 75.9, 76.1 dB |

Under mismatch the isi bench read 0.0031 to 0.0262% FS over 6 samples at tt with the first drivers (doc/runs/model_checks.md). With the return to both-on it reads 0.0009 to 0.0104% over 20 samples at tt, 0.0002 to 0.0091% over 6 at slow and 0.0042 to 0.0124% over 6 at fast (`make isi-mismatch`, doc/runs/isi_mismatch.md).

The tone's largest in-band terms are now the second harmonic at 83.8 dBc and the third at 86.5 dBc (`signoff sim signoff/furtapstim.toml tone --corner tt` on cb67573, the same netlists as the CI run). The ISI without mismatch did not fall, since its rows are held without mismatch and the transition term at seed 1 is about 0.7 fC, which sets them. The power rose by 0.31 mW, from the drivers' second gate edge in every cycle, the pulse timer and the 3.9% higher unit current.
