# Current per width depends on device width

A 4 um unit PMOS carried 13% more current per width than a 40 um device at the same bias, and a 1 um NMOS unit 17 to 33% less than a 38 um one. The kit's models are binned by finger width, so a tap drawn as one wide device was not a multiple of the unit.

Fix: every tap and the bias replica are built as fingers of the unit width, and the NMOS mirror devices are copies of one 2/20 unit.
