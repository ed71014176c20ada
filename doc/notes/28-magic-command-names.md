# Script procedures that shadow Magic commands

The first batch run of layout/fts_array.tcl stopped inside the kit's device generator with "wrong # args: should be snap um". The script had defined its own `snap` procedure for rounding to the grid, which replaced Magic's `snap` command, and the generator calls `snap internal`. Names such as `rect`, `place` and `mirror` carry the same risk.

Fix: every procedure in the script has a name that Magic does not use (`grid_snap`, `draw_rect`, `add_via`, `place_cell`, `mirror_slot`).
