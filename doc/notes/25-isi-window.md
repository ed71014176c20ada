# ISI window of four patterns read the start of the pattern

To save cycles the isi bench was first cut from ten whole patterns after 60 cycles to four. On a synthetic DAC with the bench's own window (an ideal FIR and one output pole of 6 cycles, tests/test_isi_checks.py) the null, 0101 against 1010, then read 10.7 uV against its 10 uV limit, and the mean of 0011 moved by 5.3 uV.

Cause: every pattern but 0101 breaks the alternation that the reset leaves in the register, and the FIR output swings by up to 90 mV while the register fills. That step decays with the output pole and is still about 10 uV at cycle 60. Ten patterns averaged the tail down, four do not.

Fix: the window starts after 68 cycles and averages two whole patterns (76 cycles in all instead of 100). The null reads 4.5 uV on the synthetic DAC, as the old window did, and a noiseless periodic output needs no longer average. A window that opens during the register fill reads far above the limit, which a unit test keeps.
