Calibration logic notes
=======================

``kaoda_digital`` (``rtl/kaoda_digital.sv``) trims the modulator at every
start and then turns its bitstream into corrected 24-bit samples. It runs on
the rising edge of p2, where it samples y and launches test and tdata. After
reset it waits for ready, puts int1 into its test mode and feeds tdata with
three digital levels in turn (0, +1/2 and -1/2 of full scale). Counting the
ones of y over 16384 cycles of each level gives N0, Np and Nn, from which we
form the two words:

.. code-block:: text

   offset_word = N0 - 8192
   gain_word   = Np - Nn                 (8192 is a gain of exactly 1)

It then checks both words against their windows, releases test, raises
cal_done and converts. A sinc3 decimator by 128
(``rtl/kaoda_sinc3.sv``) filters y read as ±1, and each of its outputs dec is
corrected as

.. code-block:: text

   dout = sat24(((dec - 256·offset_word) · reciprocal) >> 14)
   reciprocal = floor(2^27 / gain_word)

where the reciprocal comes from a sequential divider
(``rtl/kaoda_reciprocal.sv``) once per run. Full scale of dec is ±2^21, so a
count of offset_word is 256 LSB of dec, and an ideal modulator gives
dout = dec. As an example, a model with 2 mV of offset and a gain 1% high in
the test mode gives offset_word = 8192 · 1.01 · 0.002/0.6 = 27.6, read as 27
or 28, and gain_word = 8274. A run whose words fall outside their windows is
rejected, which loads the reset words and holds dout_valid low (Rejected
runs, below).

Ports
-----

================  =====  ===========  =======================================================
port              dir    width        description
================  =====  ===========  =======================================================
clk               in     1            the rising edge of p2
rst_n             in     1            low asserts reset at once, its release passes two flops
ready             in     1            the bias is running, through two flops
y                 in     1            the comparator's decision, sampled on every edge
test_ext          in     1            a tester's own test mode, passed to test after a run
tdata_ext         in     1            a tester's own bitstream, passed to tdata after a run
cal_start         in     1            a rising edge starts a new run while converting
test              out    1            int1's test mode
tdata             out    1            test bitstream, 1 charges Cs1 as inp above inn would
offset_word       out    15, signed   N0 - 8192, or 0 after a rejected run
gain_word         out    16, signed   Np - Nn, or 8192 after a rejected run
cal_done          out    1            the run has ended and the words are loaded
cal_error         out    1            the last run was rejected, no output is valid
dout              out    24, signed   corrected output, saturated
dout_valid        out    1            high for one cycle with each output that may be used
================  =====  ===========  =======================================================

The specification names an offset word, a gain word and a done flag, and
the plan lists the ports. We settled these points where the two differ or
are silent.

* gain_word has 16 signed bits, not the plan's 15, because Np - Nn spans
  -16384 to 16384 and a reversed tdata must read as -8192, not 24576.
* cal_error is new. A rejected run still ends with cal_done, so that a host
  can tell a finished run from one still going on, and cal_error says that
  the words are not a trim and no output is valid.
* dout_valid is a strobe, high for one cycle per output, every 128 cycles.
* test_ext and tdata_ext reach test and tdata, through one flop, only once a
  run has finished. Before the first run, and after ready falls, test and
  tdata are held low.
* cal_start is ignored until the first run has finished and while a run is
  going on. ready falling is never ignored.

Sequence
--------

A two-process state machine steps through nine states. test and tdata are
flops loaded from the next state, so they never glitch. The tdata column gives
the repeating pattern.

============  ========  =========  ===================  ============================================
state         test      tdata      cycles               what happens
============  ========  =========  ===================  ============================================
WAIT_READY    0         0          256 of ready, after  counts cycles of synchronized ready, and
                                   two flops            starts again from zero whenever it is low
SETTLE_ZERO   1         10         64                   the loop settles on the zero level
COUNT_ZERO    1         10         16384                ones of y into N0
SETTLE_PLUS   1         1011       64                   the loop settles on +1/2
COUNT_PLUS    1         1011       16384                ones of y into Np
SETTLE_MINUS  1         1000       64                   the loop settles on -1/2
COUNT_MINUS   1         1000       16384                ones of y into Nn
DIVIDE        test_ext  tdata_ext  18                   the divider works on Np - Nn
DONE          test_ext  tdata_ext  until ready falls    words loaded, cal_done high, converting,
                                   or cal_start rises   outputs valid only after an accepted run
============  ========  =========  ===================  ============================================

The patterns come from a first-order sigma-delta modulator on a 4-bit
accumulator in quarters of full scale, cleared at the start of each level.
Its input is 0, +2 or -2 and its feedback ±4, so the patterns repeat every 2
or 4 cycles and their mean over 16384 cycles is exact. A low synchronized
ready sends every other state back to WAIT_READY on the next edge, which drops
test and cal_done and keeps the old words. A rising edge of cal_start in DONE
goes straight to SETTLE_ZERO.

Timing of a run
~~~~~~~~~~~~~~~

Counted in rising edges of clk, at 1.024 MHz, and measured by the logic
bench:

===============================================  ==================
step                                             cycles
===============================================  ==================
ready rises to test rising                       258
cal_start rises to test rising                   3
ready falls to test and cal_done falling         3
test rising to its release (three levels)        49,344
release to the words, cal_done and reciprocal    18
release to the first valid output                392 to 519
ready rising to the first valid output           49,994 to 50,121
===============================================  ==================

So a run takes 48.8 to 49.0 ms from ready to the first sample. The first
valid output waits for the decimator to hold only samples taken after the
release. Its 382 taps and the path from test through the model's step, the
y flop and the three integrators take 388 cycles, and the logic waits 392
(FLUSH_CYCLES), then for the next output of the decimator.

The divider starts one cycle into DIVIDE, because the edge that leaves
COUNT_MINUS still adds the window's last sample to the Nn count. Our first
cut started it on that edge, so it divided by Np - Nn + 1 whenever the last
sample was a one. The bench caught it at once, since a gain word of 8192 then
scaled full scale to 2^21 - 256.

Rejected runs
-------------

A run is accepted only when both words lie inside their windows.

============  ==============  ===========================================
word          accepted        at the input
============  ==============  ===========================================
offset_word   -1024 to 1024   ±75 mV at unity gain (a count is 0.6 V/8192)
gain_word     4096 to 16383   0.5 to 2 times the nominal gain
============  ==============  ===========================================

A rejected run loads the reset words (offset_word 0, gain_word 8192) and a
unity reciprocal, raises cal_error and still ends with cal_done. From then on
dout_valid stays low until a later run is accepted, and that run can be
started by cal_start, by ready falling and rising again, or by a reset. dout
itself keeps following the decimator, uncorrected, which helps when a dead
loop is looked at on the bench, but none of it is flagged valid.

The reason is the dead loop. With y stuck at 0, N0, Np and Nn are all 0, so
gain_word is 0, which was always rejected. Our first version still loaded
offset_word = -8192, and the correction then subtracted 256 · (-8192) = -2^21
from a decimator that reads -2^21 as well. dout came out as exactly 0 with
dout_valid high, and y stuck at 1 did the same from the other side. On a
telemetry channel that reads as a steady and valid 0 V from a loop that does
not convert at all. Hence neither word of a rejected run is ever loaded, and
no output is valid after it. We load the reset words rather than keep the
previous run's, because those belong to a loop that has since failed a run,
and because the held words after a failure then never depend on what ran
before.

The offset window also rejects a loop that still toggles but reads an offset
that no working modulator has. Across the three corners the 20 mismatch
samples of the trim bench give a mean ± 3σ of -2.21 to 1.75 mV before trim
(README, row offset_before_trim, from the model), so a working part sits more
than 70 mV inside the window. The window is in counts, so it scales with the
gain, to 54 mV at the bench's highest gain of 1.4 and 125 mV at 0.6. A
modulator with an offset of 90 mV at unity gain reads about 1229 counts and
is rejected.

Note that the counts of a rejected run are not visible at the pins. cal_error
says that the run failed but not which word did it, and the benches read
offset_count and gain_count inside the logic to check the reason.

Registers and widths
--------------------

Every flop has an asynchronous reset from the reset synchronizer, 380 flops
in all (``make logic_synth``). These are the main registers.

====================  ======  ================================================
register              bits    note
====================  ======  ================================================
reset, ready, start   2+2+3   synchronizers, the third start flop detects the edge
y_sample              1       y, taken on every edge
state, cycle_count    4, 14   cycle_count times all the waits and windows
accumulator           4       test pattern generator
ones counters         3×15    16384 fits, so y stuck at 1 reads 16384, not 0
offset_word           15      N0 - 8192, signed
gain_word             16      Np - Nn, signed
reciprocal            16      2 integer and 14 fractional bits, 16384 is unity
divider               50      divisor and remainder (14 each), quotient (16), step (4)
                              and two flags
sinc3                 169     three integrators, three comb delays and the output,
                              23 bits each, and a 7-bit phase
flush_count           9       cycles since the release, up to 392
dout                  24      saturated to -2^23 and 2^23 - 1
====================  ======  ================================================

The correction subtracts in 24 bits, multiplies by the reciprocal into 40
bits, shifts right by 14 and saturates to 24 bits. The widths hold any pair
of words, whose largest result is (2^21 + 2^21) · 2^15 / 2^14 = 2^23, with dec
at +2^21, offset_word at -8192 and gain_word at 4096. Only accepted words are
ever loaded, though, and their largest result is (2^21 + 2^18) · 2 =
4,718,592, with offset_word at -1024, so the saturation no longer acts. We
keep it because dout must saturate by the specification. The
divider finds floor(2^27/gain_word) by long division. The remainder starts at
2048 (2^27 is 2048 · 2^16), and each of 16 steps brings down a zero. That
needs a divisor above 2048, which every accepted gain word is. The multiplier
is a plain 24 by 17 bit array and holds most of the gates, so a serial
multiplier is the first thing to try if the flow finds the area too large.

Review fixes
------------

Each finding of the review of the logic's sequences (doc/design_review.rst)
and the two earlier ones that concern the logic are carried as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - review
     - where
     - covered by
   * - R2, L1
     - flush_count and FLUSH_CYCLES, and dout_valid only in DONE, which the divider's done opens
     - bench: every valid output checked, the release through all 128 decimation phases
   * - R3, L2
     - a low ready_held sends every state to WAIT_READY, and the words load only on DIVIDE to DONE
     - bench: ready low for 1000 cycles while converting, in the wait for ready, in each count window and in DIVIDE, with y at 0
   * - L3
     - cycle_count clears whenever ready_held is low
     - bench: ready high for 10 cycles, low for 4000, then test rises exactly 258 cycles after
   * - L4
     - gain_count is 16-bit signed and accepted from 4096 to 16383, offset_count from -1024 to 1024. Otherwise the reset words and a unity reciprocal load, cal_error is set and dout_valid stays low.
     - bench: scripted 4095, 4096, 16383, 16384 and -8192, offsets of ±1024 and ±1025 counts, y stuck at 0 and at 1, reversed tdata and ±90 mV at the model. Reset test: y stuck at 0 and at 1, an offset of 2048 counts, and a failed run cleared by reset
   * - L5
     - kaoda_reciprocal gives floor(2^27/gain_word) in 16 bits
     - bench: every gain word from 4096 to 16383 against exact division, and through dout
   * - L6
     - 24-bit difference, 40-bit product, shift and sat24
     - bench: both ends of full scale with offset_word -1024, +100 and +1024 at gain_word 4096 (offsets of ±8192 are now rejected, so sat24 no longer acts)
   * - L7
     - 15-bit ones counters
     - bench: y stuck at 1, with the counts read inside the logic because the run is rejected
   * - L8
     - 23-bit decimator registers
     - bench: 128 pairs of runs of 512 ones and 513 zeros, one decimation phase apart
   * - L9
     - cal_done and dout_valid follow the next state, so both fall on the edge that raises test. The words, the reciprocal and cal_error load together.
     - bench: every run started while converting, and the words checked to change only when cal_done rises
   * - L10
     - two flops and an edge flop on cal_start, read only in DONE
     - bench: pulses in every window, held high for 60,000 cycles, a pulse between two edges
   * - L11
     - reset synchronizer, asynchronous reset on every flop, the reciprocal and gain_word reset to unity
     - reset test in Icarus, and make logic_synth fails on a flop without an asynchronous reset
   * - L12
     - tdata = 1 is the +reference level, so +1/2 has more ones
     - bench: a reversed tdata gives -8192 and cal_error
   * - L13
     - None in the logic. rst_n must be held until the supplies are in range.
     - doc/design.rst, Integration

Verification
------------

Logic bench
~~~~~~~~~~~

``tb/kaoda_digital_tb.sv`` runs the RTL around ``kaoda_model`` in one Verilator
binary, as the plan asks. It reads the model's noise from
``tests/cases/logic_model.txt`` (kT/C at 125 °C, OTA and flicker noise of
round sizes, a comparator and an int2 offset) and sets each run's offsets,
gains and leakage itself, by writing the model's parameter variables between
runs. Inputs change on the falling edge, and a monitor reads the outputs on
the falling edge of every cycle.

Twelve injected cases cover test-mode offsets of 0 to ±10 mV, gains of 0.6 to
1.4, a gap between normal and test mode, and OTAs of 55 dB in both
integrators, each with a DC input from -0.45 to +0.5 V. The expected words are
8192·g and 8192·g·offset/0.6 V, where g is the loop's DC gain,
int1_test_gain / (int1_dac_gain + int1_leakage · int2_dac_gain /
int2_input_gain), which is exactly the coefficient ratio without leakage. That
form agrees with the model's own mean at 55 dB, 0.249542 for +0.15 V
(``python3 -m kaoda.model mean --dc 0.15 --ota-gain 55 --cycles 65536 --skip
256``) against 0.249556 from the formula. Each valid output of a DC input must lie within 1000
LSB (0.05% of full scale) of the value that the held words give for the
model's input. The bench works out that value from the words themselves, so
the words' own error is left out of it. Three more cases try the offset
window at unity gain. Offsets of +90 and -90 mV must be rejected, and 70 mV
(956 counts) must be accepted and convert -0.2 V.

Other runs replace y. In the scripted runs a first-order accumulator on
K/16384 gives exactly K ones in any 16384 cycles, so the words must equal the
targets exactly, and the runs of 512 ones and 513 zeros that follow must read
exactly the corrected full scale whenever the decimator's window lies inside
one run, and lie between the two ends otherwise. The runs move by one
decimation phase a pair. The targets include offsets of ±1024 counts, which
are accepted, and ±1025 and ±8192, which are not. The last scripted run holds
offset_word -1024 and gain_word 4096, so the stuck cases that follow show
that a rejected run replaces accepted words. y stuck at 0 or 1 and a reversed
tdata at the model must be rejected.

Every rejected run, scripted or on the model, must raise cal_error and hold
exactly the reset words, and no valid output may come in the 904 cycles
after it (three outputs' worth). Because the counts of such a run never reach
the pins, the bench reads offset_count and gain_count inside the logic when
cal_done rises and holds them to the targets (exactly) or to the injected
values (within 3 counts), for accepted and rejected runs alike.

A last loop starts 128 runs while converting, each a cycle later in the
decimation phase than the one before, and checks the first three outputs of
each. The reciprocal divider is also checked alone
against exact division for every accepted gain word.

The monitor also checks on every cycle that the words and cal_error change
only on the edge where cal_done rises, that cal_done is never high with test,
that dout_valid needs cal_done, is never high with cal_error and comes every
128 cycles, and that no valid output comes before the decimator has dropped
the test-mode samples. failures counts every failed check, and
word_error_counts is the largest distance, in counts, of either measured
count from its injected value over every run on the model. rejected_runs
counts the runs that had to be rejected and were.

Reset test
~~~~~~~~~~

``tb/kaoda_digital_reset_tb.sv`` runs in Icarus, as the specification asks,
because Icarus keeps unknown values. The model cannot join it, since Icarus 13
does not compile the model's ``inside`` expressions. Nor does it need to,
because a first-order loop in the bench stands in for the modulator. rst_n
is unknown from time 0, as at power-up, and is asserted at 1 ns with the clock
stopped. The test then checks every output bit for an unknown value, and the
reset values themselves, before any edge, and runs a good calibration. Runs
with y stuck at 0, with y stuck at 1 and with an offset of 2048 counts
follow, each of which must raise cal_error, hold the reset words and give no
valid output for 700 cycles, then a good run and another one stuck at 0. It
checks every output on every cycle, asserts rst_n again between two edges
with the clock stopped, and requires the run that follows the release to end
without cal_error and with valid outputs. unknown_outputs sums the
output bits seen unknown over every check. Verilator has only two states, so
this is where the stuck cases are checked for unknown outputs.

Synthesis check
~~~~~~~~~~~~~~~

``make logic_synth`` reads the RTL into Yosys with slang, synthesizes it to
Yosys' own gates without ABC, and fails on any problem that ``check`` finds,
on a latch, or on a flip-flop without an asynchronous reset.

Flow
~~~~

The logic is placed, routed and timed by the stock OpenROAD flow, as
doc/notes/flow.rst describes.

Planted bug
~~~~~~~~~~~

``tests/faults/swapped_counts.patch`` swaps the positive and negative counts
of the gain word, which is the logic's planted fault. ``tests/test_logic.py``
applies it to a copy of rtl/ in a temporary folder, builds the bench from that
copy and requires it to fail. The swapped gain word reads about -8192, so
every run on the model is now rejected. The bench fails on the measured
counts (word_error_counts 22938.8), on cal_error and on the missing outputs,
583 failures in all (the Verilator command of ``make logic_bench`` with its
warnings not fatal, on a patched copy, with the same plusargs).

Results
-------

The bench figures come from the RTL around the model, with the model's noise
seed 3 and Verilator seed 1, and none depends on a corner.

============================  ==========  ==========================================
figure                        value       command
============================  ==========  ==========================================
failures                      0           ``make logic_bench``
word_error_counts             1.92        ``make logic_bench`` (limit 3)
runs, of them on the model    153, 137    ``make logic_bench``, 16 scripted
rejected runs                 12          ``make logic_bench``, every case that must be
release phases met            128         ``make logic_bench``
outputs checked               2307        ``make logic_bench``, 365 of them exactly
largest output error          278.2 LSB   ``make logic_bench``, 253.2 on first outputs
first valid output            392 to 519  ``make logic_bench``, cycles after release
divider failures              0           ``make logic_bench``
cycles simulated              8,114,695   ``make logic_bench``, 6.6 s on one core
unknown_outputs               0           ``make logic_reset``
failures                      0           ``make logic_reset``, 351,084 checks
flip-flops, all with reset    380         ``make logic_synth``
tests                         15 passed   ``python3 -m pytest -q tests/test_logic.py``,
                                          32 s on two cores
============================  ==========  ==========================================

To see what the bench can catch, we also built it on copies of rtl/, each with
one change, by the Verilator command of ``make logic_bench`` with its warnings
not fatal, and ran it with the same plusargs. None of these copies is kept in
the project. The figures below are from the bench and RTL with the offset
window. Every change but one failed the bench.

=======================================================  ========  ==========================================
change                                                   failures  first failure
=======================================================  ========  ==========================================
ones counters of 14 bits                                 3         gain_count 0 for an Np of 16384
no saturation of dout                                    0         none, see below
ready low no longer restarts a run                       22        test still high after ready fell
cal_start without edge detect                            331       no outputs with cal_start held high
cycle_count not cleared while ready is low               20        test not 258 cycles after ready
reciprocal loses its top bit                             51        0 against 4,143,104 in a run of ones
cal_done held through a rerun                            7451397   cal_done high as test rises
offset_word loaded after the first count window          151       words change outside the load
gains accepted from 1                                    3         gain 4095 not rejected
FLUSH_CYCLES of 256                                      255       first valid output 379 cycles after
                                                                   release
decimator registers of 22 bits                           179       -2^21 for a run of ones
divider started on the edge that leaves COUNT_MINUS      24        2^21 - 512 against 2^21 - 256 in a run
                                                                   of ones
a rejected run still loads offset_word                   10        -77 held for a rejected gain of 4095
a rejected run still loads gain_word                     9         4095 held for a rejected run
no offset window                                         20        -8192 held at gain_word 4096
the window's upper end only                              10        -8192 held at gain_word 4096
an offset window of 2048 counts                          14        1025 held
dout_valid not held low by cal_error                     516       a valid output after a rejected run
=======================================================  ========  ==========================================

Without saturation the bench now passes, because accepted words can no longer
drive the result past 2^23 - 1 (Registers and widths, above). Before the
window the bench caught that change (8 failures, -2^23 for the positive end)
with offset_word at -8192 and gain_word at 4096, words that are now rejected.

The reset test, on the same kind of copies, counted 3240 unknown output bits
with dout left out of the reset and 1,191,936 with the reciprocal left out.
A decimator on a synchronous reset, or a divider quotient without reset,
never shows at the outputs, and ``make logic_synth`` fails on both.

In sign-off
-----------

The logic bench and the reset test are the benches logic and reset of
``signoff/kaoda.toml`` (rows logic_bench, trim_words and reset_test), each
built in its run's own folder, and the swapped-counts patch is a fault there
that fails logic_bench (412 failures in CI's run at commit aefc1b9). The
flow is in doc/notes/flow.rst. The trim bench runs the same RTL around the
model with each mismatch sample's parameters from block runs
(doc/notes/model.rst); the noise in ``tests/cases/logic_model.txt`` stays of
a round size, because the bench's own cases set the offsets and gains. A trim
run that ends with cal_error prints its words and stops with an error,
because no valid output would ever come.

