# First DRC of the drawn array

The first GDS from layout/fts_array.tcl matched its schematic in LVS but failed DRC in both decks: 702 metal1 spacing errors in KLayout (1,404 in Magic), 4 metal1 area errors, and 876 LU.3 errors in Magic.

- The vdd line at each column boundary was drawn 0.17 um wide over the guard rings' own metal1, which is 0.23 um wide. Where two rows meet, the rings' metal stops 0.05 um apart, and the narrower line left a 0.03 um notch on either side. The line is now exactly as wide as the ring's metal.
- The switches of taps 0 and 15 have one finger of L = 0.35 um, and the metal1 bar over their gate contact came to 0.07 um², under the 0.083 um² minimum. Every gate bar now runs 0.08 um past the channel at both ends.
- The cascodes and switches were generated without guard rings, and the nearest n-tap (the units' rings) is more than 15 um away, against LU.3. The slice devices now keep the generator's guard ring. Its diffusion ties the well, and the drains cross it in metal1 only.

After these three changes both decks report no violation.
