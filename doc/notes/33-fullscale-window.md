# Fullscale window too short for its fit

To cut the fullscale bench's time we measured 120 cycles after the 60-cycle skip instead of 200. The run at tt failed with "record 0: 121 cycles after the skip, at least 200 needed", because the fit of gain, offset, pole and delay refuses records shorter than 200 cycles (R1, tests/test_fit.py).

Fix: the window stays at 200 measured cycles. The bench's time came down instead through the smaller bias block, to 7.1 minutes at most in the CI run of 2026-12-21 on ce6b9db.
