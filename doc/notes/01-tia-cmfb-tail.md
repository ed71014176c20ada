# CMFB pair left its tail in triode

The first CMFB pair was standard nfet_01v8. At typical it needed about 0.76 V of gate-source voltage to carry its current from a 0.9 V reference, which left the tail current source with -5 mV of Vds - Vdsat.

Fix: the CMFB pair is nfet_01v8_lvt. The tail now has margin at every corner (stability bench, `vdsat_margin_mv`).
