Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults that they could show. A second reading of the
plan and the specification added S1 to S4. After the first cut, a review of the revised plan, the
first cut's netlists and results and a trial synthesis of the RTL added R10 to R17. R11, R13, R14 and R17
concern the model and the logic flow. A review of the return to both-on and of the carry-save loop added
R18 to R21. The table keeps each case, its severity, what was done
about it and the test or run that covers it. Runs are named by their bench and corner. Figures before the CI run of 2026-12-21 on ce6b9db
come from the array's schematic, later ones from its merged extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Comparing the output with an ideal plus or minus 0.75 over 200 cycles is wrong by up to one
       bit of the modulator (1.33% of full scale), so a perfect DAC could fail the 0.5% gain row.
     - serious
     - The fullscale bench records the tap stream and fits gain, offset, pole and delay of its ideal
       FIR response to both full-scale records by least squares.
     - ``tests/test_fit.py``: a planted 0.30% error reads 0.30 +- 0.02% in both signs, a factor of
       2 reads +100%, a 150-cycle record fails. Bench ``fullscale`` at every corner.
   * - R2
     - The bias line is shared by every cell, so its noise reaches the output at full scale
       (26 uV in band at u = 0.75) against a 20 uV row.
     - serious
     - vbp and vbc pass through a pseudo-resistor and 22.5 pF filter, bypassed while settle is high.
     - Bench ``noise`` prints the bias share (``bias_uv``) in both states.
   * - R3
     - A tone reference without fitted gain and delay limits a good circuit to 49 to 64 dB.
     - serious
     - The tone bench fits gain, offset, delay and pole, then takes gain and delay again at the tone
       before it reads the in-band residual of 1024 cycles after 100 settling cycles.
     - ``tests/test_fit.py``: 0.3% gain and 2 ns delay read above 100 dB, a -70 dBc third harmonic
       reads 70 +- 0.5 dB, a -66 dBc second harmonic 66 +- 0.5 dB. Bench ``tone`` at tt.
   * - R4
     - A cell that changes side moves 2 I of differential current, so the DAC may show only 6 ps of
       rise-to-fall skew. At reltol 1e-3 the outputs are resolved only to about 0.9 mV.
     - serious
     - Latches transparent while clk is low with a symmetric set and reset path, patterns fed through
       the tap register, reltol 1e-4 (checked against 1e-5 by the reltol check), means over whole
       periods after 68 cycles.
     - Bench ``isi`` at every corner. The checks of the method (null, reltol and 0111) run by
       ``make isi-checks`` outside CI, recorded in ``doc/isi_checks.md``, with their known answers
       as unit tests on synthetic records.
   * - R5
     - A binary or segmented trim with 2% units breaks the 0.7% step bound in most 20-sample runs.
     - serious
     - 63 identical thermometer units at one drain voltage, each behind one switch. The stimulus
       logic decodes the trim pins into the 63 lines (first cut: a row and column decoder in
       transistors, moved out under R12).
     - Bench ``trim`` with 20 mismatch samples at every corner.
   * - R6
     - At slow transistors, low resistors, 1.62 V and 0 C the trim must add about 20%.
     - serious at the crossing
     - The middle code sits about 2% above 1.0 Vpp at typical and R_f is drawn 2 um wide.
     - Bench ``fullscale`` at both passive crossings by ``make crossings``, recorded in
       ``doc/runs/crossings.md``.
   * - R7
     - The input common mode follows the output common mode at 0.4 V/V, so the outputs can stick at
       a rail at the slow corner.
     - serious
     - A CMFB that can turn the second-stage loads fully off, an lvt input pair with its tail
       saturated up to v_icm = 0.8 V at slow, and the common-mode loop measured with R_f and R_c
       closed.
     - Bench ``startup`` (three starts) and bench ``stability`` at every corner.
   * - R8
     - The rows imply about 200 runs, which would take CI 45 to 95 minutes, and a per-unit cascode
       and switch would triple every whole-DAC run.
     - serious for the CI aim
     - One cascode and one switch pair a tap, short benches for faults, ``xtrtol`` at 7 for the mixed
       runs, whole-DAC DC sweeps avoided where a held summing node serves.
     - The bench times of the last CI run, in the README.
   * - R9
     - Standard PMOS leaves the TIA tail and the array cascode without headroom at slow.
     - minor
     - The TIA input pair, the array cascodes and the switches are pfet_01v8_lvt, and the switch low
       level is 0 V.
     - ``vdsat_margin_mv`` of benches ``trim``, ``stability`` and ``array_dc`` at every corner.
   * - S1
     - Once settle has fallen, a trim change acts through the millisecond filter, so a trim search
       stepping a code a millisecond reads a lagging full scale.
     - serious
     - A trim change restarts the 2^14-cycle settle period without resetting the stimulus, and a
       trim search must wait for settle to fall before it measures.
     - ``tests/test_stim_rtl.py``: settle restarts on two trim changes with the tap stream unchanged.
   * - S2
     - Transients that run with the filter bypassed never see the charge that the bypass switch
       leaves on the held bias lines in service.
     - serious
     - The settle length is a parameter. Transient benches use 64 cycles, so settle falls before
       every measured window, and the DC trim sweep runs with settle low. The start-up bench keeps
       2^14 cycles.
     - Benches ``fullscale``, ``isi``, ``tone`` and ``trim``.
   * - S3
     - The gain and ISI rows are judged on schematics, though they bind on extracted transistors.
     - serious
     - The drawn array with its own configuration of kind analog, and the fullscale and isi benches
       on its extraction.
     - ``signoff/fts_array.toml`` (DRC, LVS and the stopband of the extracted tap currents at every
       corner). The DAC's benches on the merged extraction are open: the tone run lost 34 dB on it
       (doc/notes/30-extracted-array-tone.md, listed in signoff/pending).
   * - S4
     - The start-up, ISI and agreement figures have only an upper limit, so a large negative error
       would pass.
     - serious
     - Each of these figures is a magnitude.
     - ``tests/test_fit.py``: outputs stuck at ground read 900 mV, a -0.1% ISI difference reads
       0.1%. The agreement bench is not built yet; its rule is in its pending row.
   * - R10
     - The NMOS gate bus holds about 100 pF, so the 10 uA reference needs microseconds to bias the
       TIA. With iref 1 us late the output common mode was 132 mV off 2 us later, and a second
       diode or a slow follower cannot fix it.
     - serious
     - A start-up device sources current into the bus while the TIA's bias copy is low and is off
       afterwards. The copies that set no trim ratio are smaller.
     - Bench ``startup`` at every corner, three starts, with the bus and ibtia errors 1.5 us after
       iref. Benches ``trim`` and ``noise`` still met, and ``make trim-mismatch`` at 300 samples.
   * - R11
     - The model bench repeats its block simulations in each of its 60 runs, and an ISI transient at
       the drivers bench's 2 ps step costs 3.9 minutes, so the model rows alone would cost 240
       CPU-minutes. One tap's charge scaled to all taps is wrong by up to tenfold.
     - serious
     - Charges for each tap from a short transient at default tolerances, one model run under 30 s.
       A window of one edge resolves about 1 fC, coarser than a tap's net charge, so each tap keeps
       one measured edge and the summed net charge comes from two toggle patterns (doc/runs/model_checks.md).
     - Bench ``model``, 20 seeds at each corner. One run took 20.7 CPU-seconds by hand at tt; the
       README records the CI run's times. ``tests/test_blocks.py`` and the planted charges of
       ``tests/test_model.py``.
   * - R12
     - The first clean-clone CI run took 72 minutes on 8 cores for 404 CPU-minutes, which cannot
       finish on 2 cores, and a flat extracted array would make every whole-DAC run 45% slower.
     - serious
     - The trim decoder moves from fts_bias into fts_stim, so each of the 63 units keeps one switch
       and fts_bias drops from 384 to 146 MOSFETs. A 30-cycle tone run at tt took 22.8 s with the
       old block and 16.3 s with the new unit structure, side by side. Transients start from the
       reset state, isi runs at reltol 1e-4, the start-up runs hold the stimulus in reset, the
       drivers bench steps at 10 ps, the ISI method's checks run outside CI, the extracted array is
       merged to the schematic's 64 devices, longest benches first.
     - ``.ci/run`` prints its CPU-minutes and wall time (74.7 and 20.2 in the CI run of
       2026-12-21 on ce6b9db, 108.9 and 16.2 in the one on b33c0ce with the rows longest bench
       first) and each bench's runs and longest run (``python3 -m furtapstim.runtimes``, tested
       by ``tests/test_runtimes.py``), which the README records.
       ``tests/test_merge.py`` for the merging script, ``tests/test_trimlines.py`` and the decoder
       cases of ``tests/test_stim_rtl.py`` for the trim lines, the reltol row of
       ``doc/isi_checks.md`` for the isi tolerance.
   * - R13
     - Setup timed at ss_100C_1v60 alone misses PMOS-limited arcs that are slower cold.
     - serious
     - Setup at ss_100C_1v60 and ss_n40C_1v60, hold at ff_n40C_1v95 and ff_100C_1v95, 5% derate.
     - Bench ``flow`` (flow/sta.tcl at the four libraries). Setup is not met at ss_n40C_1v60
       after three attempts (doc/notes/35-flow-setup.md, in signoff/pending).
   * - R14
     - Model noise with the in-band rms in each sample puts only 1/128 of it in band.
     - serious for the model
     - Each sample carries sqrt(128) times the in-band rms.
     - ``tests/test_model.py``: a noise-only run of 2^16 samples reads its in-band rms within 10% of
       the figure given.
   * - R15
     - The stability bench stood ideal current sources and 2 pF in for the array, so the drawn
       array's capacitance never reached the phase margins.
     - minor now, serious after layout
     - The stability bench drives the whole macro with static taps, so the real bias block and
       array load the TIA.
     - Bench ``stability`` at every corner.
   * - R16
     - A layout fault that moves a slice's switches away from their cascode changes both edges
       alike and fails nothing.
     - minor
     - The planted layout fault ties one unit's drain to the neighbouring tap's track.
     - The ``[[fault]]`` of ``signoff/fts_array.toml``, caught by LVS.
   * - R17
     - The resonator adds x2_next into x3_next in one cycle, so x3 to x3 holds two carry chains in
       series: 19.6 ns at ss_n40C_1v60 in a trial synthesis, against 9.5 ns.
     - serious
     - One carry-save sum and one carry chain between registers in the loop, the numpy reference
       changed to match bit for bit, the sources pipelined.
     - ``tests/test_ciff.py`` (NTF, stability, SQNR), the logic bench's bit-exact vectors, and bench
       ``flow``, where the stock flow's ripple adders still miss setup at ss_n40C_1v60
       (doc/notes/35-flow-setup.md).
   * - R18
     - A pulse timed by gate delays is about 1.6 times its typical length at ss, 1.62 V and 0 C,
       and the full scale that it takes moves the low passive crossing to -18.6% of pre-trim error,
       past the trim's reach of -17.0%.
     - serious
     - The pulse is timed by 80 uA (a mirror of ibrz) charging a 35 fF cap_mim_m3_1 capacitor to the
       trip of an inverter, which follows vdd and offsets the capacitor's spread. The base of the
       trim is 123 units and MREF 52, which raise the unit current for the pulse's share.
     - Bench ``drivers`` at every corner prints t_rz and both margins (rows ``rz_length``,
       ``rz_start_margin``, ``rz_end_margin``). ``make crossings`` (doc/runs/crossings.md) runs
       fullscale at both passive crossings. doc/notes/37-rz-pulse-spread.md.
   * - R19
     - Each tap's charge now holds I_k t_rz, about 200 fC over the taps, so the transition term q
       that decides the SNDR row is under 1% of the charges it would be formed from.
     - serious
     - q is measured directly as the difference of patterns 0101 and 0011, and the four charges of
       each tap are split to match it.
     - ``tests/test_blocks.py`` recovers a planted 1.5 fC term within 0.2 fC. The model's
       transient settings against reltol 1e-5 (doc/runs/model_checks.md). The model's q beside the
       isi bench under mismatch (``make isi-mismatch``, doc/runs/isi_mismatch.md).
   * - R20
     - A carry-save pair shifted right loses its wrap and can flip the sign of a state.
     - serious
     - No carry-save pair is shifted right.
     - Belongs to the carry-save loop, which is not built yet. Its row, flow_setup_slack, stays in
       signoff/pending.
   * - R21
     - No DC solution sees t_rz, so a code chosen from the DC sweep alone is about six steps low, and
       the half-scale check of the isi bench misses by the loss.
     - minor
     - The fullscale bench rescales its DC sweep by the clocked ratio of a short transient of bias,
       drivers and array, and moves the code once more if the whole DAC's transient shows another
       closer. The half-scale check holds against the clocked full scale of patterns 1111 and 0000.
     - Bench ``fullscale`` at every corner. ``make isi-checks`` (doc/isi_checks.md).
   * - R22
     - The noise sweep stopped at 354.8 kHz and skipped 100 C with typical or high resistors (21.5 uV).
     - minor
     - Sweep ends at 390 kHz; TIA first stage at twice the current and width.
     - ``tests/test_noiseband.py``; bench ``noise``, twelve points.
   * - R23
     - iref stated as 10 uA (benches: 10.11 uA); no power-up order for settle; held code over
       temperature unstated.
     - minor
     - Documents state the benches' reference, settle high while vdd rises, retrim after
       temperature or supply change.
     - doc/runs/reference_power_up_drift.md.
