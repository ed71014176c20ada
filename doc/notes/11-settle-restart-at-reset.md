# Spurious settle restart just after reset

The trim synchronizer resets to zero, so the real trim code arriving after reset looked like a change and stretched settle by three cycles.

Fix: a 2-bit counter keeps the compare off for the first three edges after reset, so settle is high for exactly SETTLE_CYCLES.
