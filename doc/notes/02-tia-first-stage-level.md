# First-stage output too high at the fast corner

With standard NMOS first-stage loads the first-stage outputs sat near 0.87 V. At the fast corner the lvt input pair has a threshold of only about 0.24 V, so its drain-source voltage fell to the edge of saturation.

Fix: the first-stage loads and the second-stage devices are nfet_01v8_lvt at low overdrive. This lowered the first-stage output by about 0.2 V and raised the DC loop gain at fast from 29 to 36 dB.
