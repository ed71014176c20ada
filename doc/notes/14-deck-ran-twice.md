# Deck ran twice and lost its logic

A deck with a `.tran` line and a `run` command in `.control` ran its transient twice. The second run found the Icarus image already used and went on with no stimulus logic.

Fix: transient decks give the analysis in `.control` only.
