# Outputs-at-VDD start does not run at ff

The start with both outputs at VDD stops at ff in its first picosecond, with "timestep too small" at the source node of an output-stage PMOS (xmp3p or xmp3n). The same start runs at tt and ss. The bias block is not the cause, because the first-cut fts_bias fails in the same way.

The start sets `.ic v(outp)={vdd} v(outn)={vdd}` at t = 0, when the supply is still at 0 V. The 10 pF loads at 1.98 V then discharge through the output devices' drain junctions and reverse channels into the 0 V supply, and Newton fails to converge on the first steps. We tried these, and none ran at ff:

- a 5 ns or 2 ns step cap, with and without device bypass
- `method=gear`, `gmin=1e-10`, `rshunt=1e12`, tighter `abstol` and `chgtol`, `trtol=1`
- `itl4=200` with a first step of 0.1 ps or 10 fs, and `itl4=1000`, which had not passed 1 ps after three minutes

At tt and ss the same initial condition does not keep the outputs at VDD either. The loads dump their charge into the supply within picoseconds, and the outputs start from about a junction drop above the ramping supply. The R7 case, both outputs at the rail when the supply and bias arrive, is therefore not what this start tests at any corner.

The start now holds both outputs at the supply while it ramps, through a bench switch of 100 ohm from vdd to each output, and lets them go at 1 us when the supply has arrived. That is the case R7 describes, and no junction is forward-biased at t = 0. The common-mode error is still read 2 us after the supply arrives. In the CI run of 2026-12-21 this start read 1.26 mV at tt, 1.22 mV at ss and 1.50 mV at ff.
