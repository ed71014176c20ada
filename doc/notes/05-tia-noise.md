# In-band noise of 23 uV at typical

The first `noise` run of the whole DAC gave 23.1 uV rms against the 20 uV row. The first-stage NMOS loads gave 11.7 uV each (half thermal, half flicker) and the input pair 7.4 uV each. The feedback resistors (8.1 uV together) and the array (8.8 uV) were within their budget.

A cascoded first stage with long standard-threshold loads was tried and dropped. It halved the loads' thermal noise, but the flicker noise of nfet_01v8 rose with overdrive, so the total only fell to 22 uV, and its extra common-mode loop cost phase margin at the fast corner.

Fix: the first stage carries twice the current in twice the width, and the loads are 160/2 instead of 40/1, so their gm is unchanged but their gate area is eight times larger. The Miller capacitors went from 5 pF to 10 pF to keep the unity-gain frequency. The `noise` bench now reads 17.2 uV at tt, 17.2 uV at slow and 18.6 uV at fast.
