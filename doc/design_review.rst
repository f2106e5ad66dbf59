Design review
=============

The plan was reviewed before any design work by reading it against the
specification and by running its own loop equations. A second review of the
plan later added three cases (R1 to R3 below), found by reading alone. Each
finding that bears on the design is covered by a test, a bench or a run in
this project, or by a row on the pending list until the part it concerns is
built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the half-gain loop, u1 reaches 1.37 reference units at -6 dBFS
       (±0.41 V a side). A folded cascode at ss and 1.08 V clips near
       ±0.38 V, which costs 10 dB or more of SQNDR.
     - serious
     - int1 keeps its state at half scale (Cs1/Cf1 = Cr1/Cf1 = 1/4) and
       int2 reads it with a gain of 1 and feedback of 1/2, so the bitstream
       is unchanged and int1 peaks at ±0.20 V.
     - ``kaoda_int1`` (capacitor counts); int1_gain prints the gain at the
       test-mode peak; the sndr row at ss_1v08_m40 once the model is built
   * - 2
     - In the test mode the half-scale pattern drives u1 to 2 units
       (±0.6 V a side) in 8% of cycles, and the clipped gain word is 1.3% low.
     - serious
     - The same half-scale int1 state, which peaks at ±0.30 V.
     - mean400 with stimulus test on transistors at every corner in
       ``signoff run``; gain_030_db of int1_gain; the trim rows once the
       model is built
   * - 3
     - The CMFB loop never passes the feedback-capacitor plate, so a probe
       there finds no common-mode crossing.
     - serious
     - Each integrator brings out its OTA output (otap, otan) apart from
       outp, outn, and the benches break both loops there with Tian's probe.
     - int1_loop and int2_loop, which fail when no crossing is found
   * - 4
     - The summing nodes and the CMFB control node float at DC in a held
       phase, so an operating point puts the outputs at a rail.
     - serious
     - A DC servo through an RC of about 1e6 s sets those nodes, and the
       bench checks the output common mode, the differential output and
       the saturation of every OTA device.
     - the health checks of int1_gain, int1_loop and int2_loop
   * - 5
     - With rst_n released early in a 1 ms supply ramp, calibration counts
       about 960 cycles of an unbiased modulator.
     - serious
     - ``kaoda_bias`` has a ready output, which the logic synchronizes and
       follows by 256 cycles before counting.
     - bias_startup prints ready_us; the late-ready case of the logic bench
       (bench logic)
   * - 6
     - sinc3 by 128 spans ±2^21 and wraps at positive full scale in fewer
       than 23 bits.
     - serious
     - 23-bit sinc3 and a 24-bit saturated dout.
     - bench logic (cases of 512 ones, 513 zeros and gain words far from
       8192)
   * - 7
     - The NMOS sinks' offset was left out of the offset budget.
     - minor
     - Sinks of at least 120 um² or at low gm/Id.
     - ``kaoda_ota`` sizing; offset_sigma of the trim bench
   * - 8
     - The noise budget left out the quantization noise and the fast
       corner's smaller capacitors.
     - minor
     - Cs1 = Cr1 = 2 pF.
     - ``kaoda_int1`` capacitor counts; sndr and sndr_typical of the sndr
       bench
   * - R1
     - A test-only charge (for example a 2 fF difference of coupling from the
       test-switch controls) shifts the test-mode gain and not the normal
       gain, and a model with one input coefficient cannot see it.
     - serious
     - The model takes a separate test-mode input gain, measured in int1
       transients with tdata held at 1 and at 0, and uses it whenever test
       is high.
     - the trim bench (int1_gain_gap, and gain_residual on the model with
       its own test-mode gain)
   * - R2
     - After cal_done the sinc3 decimator still holds the last calibration
       pattern, so the first outputs read about -0.3 V for a +0.15 V input.
     - serious
     - dout_valid stays low from the start of calibration until the
       decimator holds only samples taken after test is released and the
       reciprocal is ready.
     - bench logic (first valid output after every release phase)
   * - R3
     - ready rises near 0.7 V of a slow supply ramp, so calibration can count
       while the modulator runs below its minimum supply. The bias_startup
       bench confirms the case: with a 1 ms ramp ready rises at 0.83 to
       0.95 V.
     - serious
     - rst_n must be held until vdd, vddd and the reference are within range
       (doc/design.rst, Integration), and the logic restarts calibration
       whenever ready falls.
     - bias_startup prints ready_us against the end of the ramp; the restart
       is a case of the logic bench

Review of the first cut
-----------------------

The first cut on transistors was reviewed against the same cases with runs at
the three corners. Each finding has its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ngspice stepped across the comparator's regeneration in one 0.4 ns
       step, so the decision was numerical: at tt 2 of 27 decisions went
       against u2 of -27 and +21 mV, at ff_1v32_125 3 of 56 against +50 to
       +135 mV. A Newton failure in such a step leaves NaN states and ends
       the run in "timestep too small".
     - serious
     - Breakpoints every 100 ps across the fall and the rise of p2 at every
       corner; runs in segments of 40 cycles, each starting from the node
       voltages of the last, and a stalled segment run again on other time
       points; every decision checked against u2 and y checked to hold
       (doc/notes/modulator.rst).
     - every whole-modulator bench (mean400, sine, supply, waveform) fails on
       a decision against u2 of more than 5 mV and prints the decisions
       checked and the stalls met; ``make tolerance`` reruns the rows at tt
       with tighter tolerances, and at commit 8b478b1 they held (mean400 0,
       0 and 0%, sine 0.030%, doc/notes/modulator.rst)
   * - C2
     - The OTA's cascode biases (xm15 to xm18) put the folding node at
       0.168 V at ss_1v08_m40 and 0.325 V at ff_1v32_125. At ff the output
       left saturation at ±0.20 V a side (xm7 at vds - vdsat = -18 mV, gain
       52.4 dB) and at ±0.30 V (39.8 dB); the DC gain margin at ff was
       0.9 dB.
     - serious
     - The cascodes are biased from replicas (xm19, xm20) that track the
       sinks' and loads' vdsat over the corners (doc/notes/integrators.rst).
     - int1_gain prints dc_gain_db, gain_020_db and gain_030_db at every
       corner in ``signoff run``: 59.9, 61.4 and 58.4 dB at zero output and
       57.7, 59.4 and 52.2 dB at ±0.30 V (tt, ss_1v08_m40, ff_1v32_125,
       schematic, commit 8292b90); ``make crossings`` at the crossings
   * - C3
     - At ss_1v08_m40 the ready detector's det rested at 0.647 V, and 3.2%
       less current in its copy (about 3 sigma of the mirror mismatch) left
       ready low for good, so calibration would never start.
     - serious
     - A cascoded replica of the core's resistor branch on 0.84 of its
       resistor, and a margin probe that prints how much current the copy
       can still lose (doc/notes/bias.rst). M4 below replaced it with a
       cascoded core and a replica of the whole branch on 1.12 of xr1, where
       det rests 0.17 to 0.27 V below vdd.
     - the project's row ready_mismatch (at least 3%, 20 mismatch samples at
       the three corners); the planted fault startup_off, caught by
       bias_startup
   * - C4
     - The DC servos of the gain and loop benches fix cmc, the output common
       mode and the differential output, so those checks read 0.2 mV and
       1e-16 V by construction and could not fail; a wrongly wired CMFB
       reference would pass.
     - serious
     - The loop benches check the servo's cmc against vbn, the SC CMFB's
       real set point, and, with p1 held, against the set point that the
       CMFB capacitors hold, each within 10 mV. A clocked int1 transient
       with its own CMFB and no servo checks that the output common mode
       settles to vcm.
     - the health checks of int1_gain, int1_loop and int2_loop; the
       project's row int1_cm_settle (at most 10 mV; 4.6 to 5.6 mV at the
       three corners, schematic)
   * - C5
     - The clock generator's delayed fall was 2.5 ns at ff, 1.32 V, -40 C,
       under its 3 ns floor, and 5.7 ns at ss, 1.08 V, 125 C.
     - serious
     - A current-starved delay biased from its own small beta multiplier,
       which holds the delay at 3.77 to 5.23 ns at the three corners and the
       crossings (doc/notes/comp_clkgen.rst).
     - the project's rows clkgen_fall_delay (3 to 6 ns) and clkgen_startup;
       ``make crossings``
   * - C6
     - With p1 held, int2's phase margin was 51.6 deg at ff_1v32_125 and
       int1's 56.1 deg at ss_1v08_m40, and no bench printed them.
     - minor
     - The loop benches print the hold-phase margins
       (hold_phase_margin_deg, hold_cm_phase_margin_deg); no locked row
       binds them.
     - int1_loop and int2_loop at every corner: with p1 held int1 has 63.5,
       51.4 and 56.2 deg and int2 58.7, 59.3 and 55.7 deg (tt, ss_1v08_m40,
       ff_1v32_125, schematic, commit 8292b90). The lowest, 51.4 deg, is
       stable with a few percent of overshoot, and the held output has 474 ns
       to settle against a unity-gain frequency above 40 MHz

Review of the logic's sequences
-------------------------------

Before the logic is written, a reviewer who saw only the specification and
the plan worked its sequences through cycle by cycle, by hand and with short
scripts of the ideal loop and of a wrapping sinc3. The plan's run length
(49,602 cycles, 48.4 ms), the word scaling, the 23-bit decimator and the
count error of the ideal loop (at most 1.5 counts on offset_word and 2.0 on
gain_word, against 3) held. The findings below are marked as shown by
arithmetic or as judgement where the plan is silent. Each is covered by a case
of the logic bench or the reset test, both benches of
``signoff/kaoda.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With a zero input and the release on a decimation boundary, the two
       outputs after test is released read -0.414 and -0.080 of full scale,
       because the 382-tap window still holds the -1/2 level; the reciprocal
       is not ready for up to 28 cycles (arithmetic; R2 found the same).
     - serious
     - dout_valid only for outputs at least 392 cycles after the release and
       after the divider has finished.
     - logic bench, DC input, every valid output checked after cal_done,
       the release moved through all 128 decimation phases
   * - L2
     - ready falling for 1000 cycles inside the Np window, with y stuck at 0
       meanwhile, gives gain_word 7442 and dout 10.1% high, and cal_done
       still rises (arithmetic on an assumed y).
     - serious
     - A low synchronized ready in any calibration state drops test, keeps
       cal_done and dout_valid low and the old words, and restarts from the
       wait for ready.
     - logic bench, ready dropped for 1000 cycles in the settle wait and in
       each count window
   * - L3
     - ready high for 10 cycles, low for about 4000, then high: a settle
       counter that does not restart starts test 3678 cycles early, and
       offset_word reads about -1839 counts with y stuck at 0.
     - serious
     - The 256-cycle counter clears whenever the synchronized ready is low.
     - logic bench with that glitch; test rises exactly 258 cycles after
       the last rise of ready
   * - L4
     - With y stuck at 0 gain_word is 0 and the divider divides by zero; a
       reversed tdata gives Np - Nn = -8192, which a 15-bit unsigned word
       reads as 24576. Np - Nn spans -16384 to 16384.
     - serious
     - Np - Nn as a 16-bit signed value, accepted only from 4096 to 16383;
       outside, the reciprocal stays at unity and a cal_error output is set.
     - logic bench with y stuck at 0, stuck at 1 and a reversed model
   * - L5
     - The reciprocal of 8192 is 16384 in units of 2^-14, so a plain 14-bit
       fraction wraps to 0; gain_word 4096 needs 16 bits.
     - minor
     - floor(2^27/gain_word) as a 16-bit unsigned value, 2 integer and 14
       fractional bits, from a 16-step divider.
     - logic bench, gain_word 4096, 8191, 8192, 8193 and 16383 against exact
       division
   * - L6
     - +2^21 from the decimator with offset_word -8192 gives 2^22, which
       wraps in a 23-bit subtractor.
     - minor
     - Subtract in 24 bits, multiply into 40 bits, shift by 14, then
       saturate to 24 bits.
     - logic bench at both ends of full scale with extreme words
   * - L7
     - With y stuck at 1 a 14-bit ones counter wraps 16384 to 0 and
       offset_word reads -8192.
     - minor
     - 15-bit ones counters.
     - stuck-at-1 case of the logic bench
   * - L8
     - A 22-bit decimator wraps +2^21 to -2^21, which a run of 400 ones shows
       in only 20 of the 128 decimation phases.
     - minor
     - 23-bit registers throughout; runs of 512 ones and 512 zeros.
     - logic bench at several decimation phases
   * - L9
     - After cal_start with cal_done high, dout carries the test stimulus,
       flagged valid, for 48.4 ms, and the words can pair a new offset with
       an old gain (judgement).
     - serious
     - cal_done and dout_valid drop as test rises; the words and the
       reciprocal load together at the end of the run.
     - logic bench, cal_start during conversion
   * - L10
     - A 500 ns cal_start pulse is seen about half the time; held high it
       restarts the run every 49,344 cycles.
     - minor
     - Synchronizer and rising-edge detect, two cycles minimum width,
       ignored during a run.
     - logic bench, pulses while idle, in each window, held high and short
   * - L11
     - With a synchronous reset and the clock stopped, every output is
       unknown until the first edge, and a decimator without reset never
       clears.
     - minor
     - Asynchronous assertion, synchronized release, every register reset,
       the reciprocal at unity.
     - reset test from time 0 with the clock stopped
   * - L12
     - The plan ties tdata = 1 to no sign, so a reversed decode in the clock
       generator looks like the planted swap of counts (judgement).
     - minor
     - tdata = 1 charges Cs1 like inp above inn, and y = 1 is a positive
       decision; L4 then flags a reversal.
     - mean400 with the test bitstream already checks the sign of the mean
       (+0.5); the reversed case of the logic bench
   * - L13
     - The N0 count opens 320 cycles after ready, which can be inside a slow
       supply ramp (judgement; R3 found the same).
     - minor
     - rst_n is held until vdd, vddd and the reference are in range
       (doc/design.rst, Integration), as for R3.
     - bias_startup prints when ready rises in the 1 ms ramp

Review of the first landing
---------------------------

The first landing met every locked row at the three corners with int1 drawn.
A review of it read the netlists, benches, RTL and flow and ran single benches
at the corners and the crossings. Its findings, and those of the second
revision's plan review that this work covers (S3), are below. The figures of
the runs named here are in doc/notes/model.rst, doc/notes/modulator.rst,
doc/notes/bias.rst, doc/notes/integrators.rst and doc/notes/logic.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The int1 coefficient bench read u1 at 400 ns, inside p1, where int2
       samples it and u1 sits about ±0.2 mV from its held value with the
       sign of y. The step across each y change landed in the last step of
       blocks 0 to 2, so the test-mode offset read -0.13 mV against normal
       mode at tt where the held values give +0.035 mV, and the gain gap
       0.027% where they give 0.002%.
     - serious
     - u1 is read 6 ns before p2 falls, where int1 holds what it has
       integrated, and a block's mean keeps only the steps whose two reads
       both see that block's stimuli (``kaoda/int1.py``).
     - tests/test_int1.py (a record whose p1 level follows y must return
       the known offsets and gains; the old read point gives a normal gain
       error of -0.153% for -0.1%); the trim bench at the three corners with
       20 samples and at the crossings with 4 (int1_offset_gap,
       int1_gain_gap, offset_residual, gain_residual)
   * - M2
     - With y stuck at 0 or 1, gain_word was rejected but offset_word loaded
       ±8192, so dec - 256·offset_word was exactly 0 and dout read a valid
       0 V from a dead loop.
     - serious
     - A run is accepted only with gain_count from 4096 to 16383 and
       offset_count within ±1024 (75 mV). A rejected run loads the reset
       words, raises cal_error, and no output is valid until a later run
       passes.
     - logic bench: the stuck-at cases, offsets of ±1024 and ±1025 counts,
       model offsets of ±90 mV (rejected) and +70 mV (accepted), and no
       dout_valid while cal_error is high; the reset test with a failed run;
       the swapped_counts fault still fails the bench
   * - M3
     - At ff_1v08_125 and ss_1v08_125 the sndr bench's verdict depended on
       the seed (75.94 to 76.64 dB over seeds 1 to 5 at ff_1v08_125).
     - serious
     - The sndr bench prints the lowest of seeds 1 to 5 as sndr_db, which
       the sndr and sndr_typical rows judge, and runs at the crossings in
       signoff/kaoda_crossings.toml.
     - the sndr rows of signoff/kaoda.toml and signoff/kaoda_crossings.toml
   * - M4
     - The ready detector's margin at ff_1v08_125 was 1.70 to 3.62% over 20
       samples, under the project's 3%, with det resting at 0.67 to 0.75 V,
       and at ff_1v32_m40 ready rose with ib1 at 79.8% in the 1 ms ramp.
       The core current rose with supply through xmnb's drain, which the
       replica could not follow.
     - serious
     - xmnb is cascoded, so its drain sits near 0.15 V at every supply, and
       the replica copies the whole branch on 1.12 of xr1
       (doc/notes/bias.rst).
     - ready_mismatch at the three corners (signoff/kaoda.toml) and at
       ss_1v08_125 and ff_1v08_125 (signoff/kaoda_crossings.toml), 20
       samples and both ramps; bias_startup at every corner and crossing
   * - M5
     - The model took each OTA's gain at zero output and a hard clip where
       it had fallen 20 dB, so the compression at the peaks was invisible
       (int1 at ff_1v08_125: 56.9 dB at zero, 50.0 dB at 0.4 V and 34.7 dB
       at 0.6 V differential).
     - serious
     - Each integrator's compression from the DC sweep, out to ±1.4 V
       differential, enters the model as a leakage that grows with the
       level, and the hard clip stands where the OTA's incremental gain has
       fallen to unity (doc/notes/model.rst).
     - tests/test_model.py (bit-for-bit against the Python loop, a linear
       excess equal to a lower gain, the clip, a falling table refused) and
       tests/test_params.py; the sndr and trim rows at the corners and the
       crossings; the overload bench (S3)
   * - M6
     - antenna_violations and limit_violations were printed, but no row read
       them.
     - minor
     - Rows with max = 0 of the project's own.
     - antenna_violations and limit_violations of signoff/kaoda.toml
   * - M7
     - wrong_decisions was a constant 0, because a segment whose decisions
       fail is run again and only an agreeing attempt is kept.
     - minor
     - discarded_wrong_decisions counts the decisions that failed in the
       attempts that were run again.
     - every whole-modulator bench; tests/test_bench.py
   * - M8
     - The merged netlist is not exactly Magic's: int1_loop at tt gives 91.67
       against 90.59 deg and a hold-phase unity-gain frequency 4.8% high.
     - minor
     - The gap is stated where the merge is described (kaoda/reduce.py,
       doc/notes/layout.rst) and in the README; the locked int1 row stays
       on Magic's netlist.
     - int1_loop of signoff/kaoda.toml and of signoff/kaoda_int1.toml at tt
   * - M9
     - ``make tt`` in a fresh clone stopped at the missing extracted int1.
     - minor
     - ``make tt``, ``make tolerance`` and ``make crossings`` build first.
     - ``make tt`` in a fresh clone
   * - M10
     - bench.py, int1.py and params.py imported each other in a circle.
     - minor
     - The ngspice runner is ``kaoda/runner.py`` and the bench clock
       ``kaoda/fixture.py``, and each bench module imports downward only.
     - the Python tests
   * - M11
     - doc/notes/comp_clkgen.rst opened with the comparator's old pair,
       doc/design.rst called the waveform plot a schematic run, and the
       README said the sndr row held at every corner.
     - minor
     - Corrected.
     - reading
   * - X1
     - The crossings were run once outside CI, so a change could break them
       unseen.
     - serious
     - signoff/kaoda_crossings.toml holds rows of the project's own at the
       five crossings with short benches only, and CI runs it.
     - ``signoff run signoff/kaoda_crossings.toml`` in CI
   * - X2
     - int2 compressed at its -6 dBFS peak of ±0.30 V a side (42 dB at
       ff_1v08_125).
     - serious
     - int2 keeps its state at half scale (Cf2 doubled), so u2 peaks near
       ±0.15 V a side with the same bitstream.
     - int2_loop at the corners and crossings; comp_offset; every
       whole-modulator row
   * - S3
     - A leakage that depends on the level, with no clip, makes overload
       recovery a property of the fit (378 cycles with the last sweep point
       held, 22 to 25 with a quadratic).
     - serious
     - The sweep runs out to where each OTA stops and the model clips there;
       the overload bench runs the same stimulus on transistors and in the
       model.
     - overload_recovery at the three corners (at most 64 cycles), with
       model_recovery_cycles printed beside it
