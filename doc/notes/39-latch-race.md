# Driver latches shut too late after the rising edge

With the latches of fts_drivers transparent while clk is low through clkl, which came three inverter stages after clk (clkb, clkd, clkl), the tone at tt read 77.01 dB, with the third harmonic at 78.8 dBc and the second at 82.0 dBc (`signoff sim signoff/furtapstim.toml tone --corner tt`, 2026-12-21, commit 5cef99d). The drivers bench of that version showed the same pulse and margins as the version that followed it.

fts_stim's tap register moves on the rising clock edge. In the benches its outputs pass a bridge and a kit buffer (buf_2) and reach the drivers 0.15 to 0.25 ns after the clock, and a third inverter stage let the latch stay open about as long. Where a tap's new bit got through, its switches moved at the rising edge, outside the pulse, so the charge of that move depended on the old and the new bit. The model's edge transient changes its tap pins in the middle of the high phase and cannot see this.

Fix: clkl is a NOR of clk and clkd, so it still opens two stages after clkb, as rz rises, but shuts straight from the rising clk. The drivers bench now prints the time from the rising clock to the latch enable at 10% of vdd (latch_shut_ps, 118 ps at tt and 112 ps at fast). The tone then read 81.66 dB at tt, with the second harmonic at 83.8 dBc and the third at 86.5 dBc (same command, commit cb67573, which also lengthened the pulse).
