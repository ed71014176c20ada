# Mixed runs twice as slow as expected

ngspice sets trtol to 1 when a deck holds XSPICE devices, which doubled the time of every run with the stimulus logic. A `.option trtol` in the deck has no effect.

Fix: `set xtrtol=7` in the configuration's start-up lines, and `klu` in the transient decks. A 30-cycle whole-DAC run went from 103 s to about 40 s (`bypass=1` saved more, but see the note on the bias-line drift).
