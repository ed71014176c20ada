# Tap currents lost between operating points

The array_fir bench ran 16 operating points and kept each tap's current with `let tap_ua_K = ...`. The final `print` then failed with "vector tap_ua_0 is not available", because every `op` opens a new plot and a vector made by `let` stays in the plot where it was made.

Fix: after each `op` the current is kept in a shell variable (`set tapK = "$&current"`), and the vectors are made from those variables after the last `op`. Such a variable holds six significant digits, which resolves a tap current to 0.001%.
