# Stimulus image lost in a path with capitals

A command bench run from a project folder whose path held a capital letter failed at once with `mismatched XSPICE/co-simulator input counts: 8/0`. ngspice lowercases the deck, the d_cosim model's sim_args included, so Icarus was asked for a file that does not exist and the stimulus logic came up with no ports. Decks run by signoff itself were not hit, because signoff links the image into the run folder under a lowercase name.

Fix: dac_deck copies the image into the run folder as stim_IMAGE.vvp and names that copy. A `make` during the run can then no longer change the image that a bench reads either.
