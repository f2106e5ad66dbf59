kaoda datasheet
===============

Second-order sigma-delta modulator with power-up self-trim, IHP SG13G2

Description
-----------

kaoda converts a differential voltage of up to ±0.6 V into a one-bit
stream at 1.024 MHz. With an oversampling ratio of 128 the signal band is
4 kHz, which suits the rail and current telemetry of a power-management
chip. The modulator is a second-order switched-capacitor loop with two
folded-cascode integrators, a StrongARM comparator and its own bias.

Its first integrator has a design-for-digital-testability (DfDT) input. With
test high, the sampling capacitors take the reference of either sign, chosen
by tdata, in place of the input, so the modulator converts a digital
bitstream. The calibration logic uses this at every power-up: it measures
the modulator's offset and gain from three digital bitstreams and corrects
the decimated output with them, so no precision analog source is needed on
the tester or on the chip.

The IP has two parts. ``kaoda_mod`` is the analog macro (hand-written SPICE,
int1 drawn), and ``kaoda_digital`` is the calibration logic with its sinc3
decimator (SystemVerilog, routed on the kit's stock OpenROAD flow).

Block diagram
-------------

.. code-block:: text

                p1 p2                    test  tdata
                  |                        ^     ^
      +-----------v------------------------+-----+---+
      |                kaoda_clkgen                   |<------------+
      +-----+-----------------+---------------+-------+             |
            | switch phases   |               | clkc                |
   inp,inn  v         u1      v       u2      v                     | y
   ------>[kaoda_int1]---->[kaoda_int2]---->[kaoda_comp]------------+--------+
   refp,refn  (DfDT)                                                          |
   vcm         ^  ib1, ib2, vcmi ^                                            v
               +--- kaoda_bias --+--> ready ------------------> +---------------------+
                                                                |    kaoda_digital    |
                               test, tdata <--------------------| calibration, sinc3, |
                                                                | offset and gain     |
                               dout, dout_valid, words <--------| correction          |
                                                                +---------------------+

Pins
----

Analog macro ``kaoda_mod``:

==========  ======  ================================================================
pin         dir     description
==========  ======  ================================================================
vdd, vss    supply  1.08 to 1.32 V
inp, inn    in      differential input around vcm, full scale ±0.6 V differential
refp, refn  in      reference, refp - refn = 0.6 V, centred on vcm
vcm         in      vdd/2
p1, p2      in      non-overlapping phases at 1.024 MHz, gap of at least 10 ns
test        in      1 selects the DfDT mode of int1
tdata       in      test bitstream, 1 samples +0.6 V; stable while p1 is high
y           out     bitstream, 1 when u2 > 0; changes only after p2 falls
ready       out     the bias core runs near its final current
==========  ======  ================================================================

Calibration logic ``kaoda_digital`` (clk is p2):

==================  ======  ==========================================================
pin                 dir     description
==================  ======  ==========================================================
clk                 in      p2, 1.024 MHz
rst_n               in      asynchronous reset, active low; held by the power-good
ready               in      from kaoda_mod, synchronised
y                   in      from kaoda_mod, sampled on the rising edge of clk
test_ext            in      the tester's own test mode, passed on after calibration
tdata_ext           in      the tester's own bitstream, passed on after calibration
cal_start           in      a rising edge runs calibration again
test, tdata         out     to kaoda_mod
offset_word[14:0]   out     signed, N0 - 8192, one count is 1/8192 of full scale
gain_word[15:0]     out     Np - Nn, 8192 is unity gain
cal_done            out     the last run has ended; its words are in use unless cal_error is high
cal_error           out     the last run was rejected (offset_word outside ±1024 or gain_word
                            outside 4096 to 16383); the reset words are held and no output is valid
dout[23:0]          out     signed corrected output, ±2^21 is ±0.6 V, saturates at the ends
dout_valid          out     one cycle in 128, once calibration is done and flushed; never after a
                            rejected run
==================  ======  ==========================================================

Operating conditions
--------------------

====================  ===================  ==========================================
condition             range                note
====================  ===================  ==========================================
vdd                   1.08 to 1.32 V       the logic's own supply in the same range
temperature           -40 to 125 °C
clock                 1.024 MHz            two phases from the logic supply
reference             0.6 V differential   from outside, centred on vdd/2
input source          1 kOhm a side        as in every bench
====================  ===================  ==========================================

Calibration
-----------

After rst_n is released the logic waits for ready, through a two-flop
synchroniser, and 256 more cycles. It then asserts test and drives tdata with
a first-order digital sigma-delta pattern for 0, then +1/2, then -1/2 of full
scale. For each level it waits 64 cycles and counts the ones of y over 16384
cycles, which gives N0, Np and Nn. The words are offset_word = N0 - 8192 and
gain_word = Np - Nn. A sequential divider then works out the reciprocal of
the gain word, test is handed back to test_ext and cal_done rises. The first
valid output comes once the decimator holds only samples taken in normal
mode.

========================================  ====================  ========================
step                                      cycles                time at 1.024 MHz
========================================  ====================  ========================
ready to test asserted                    258                   0.25 ms
three levels, each 64 + 16384             49,344                48.2 ms
ready to cal_done                         49,620                48.5 ms
cal_done to the first valid output        392 to 519            0.38 to 0.51 ms
========================================  ====================  ========================

The corrected output is dout = sat24((dec - 256·offset_word)·8192/gain_word),
where dec is the sinc3 output, ±2^21 for ±0.6 V. Calibration runs again
whenever ready falls and on each rising edge of cal_start.

A run is accepted only when the offset word lies within ±1024 counts (75 mV
at the input) and the gain word within 4096 to 16383. A loop whose y is stuck
at 0 or at 1, for example, gives gain_word 0 and offset_word ±8192. Such a
run is rejected: cal_error rises, the words return to their reset values
(0 and 8192), and dout_valid stays low until a later run passes, so a dead
loop never reads as a valid 0 V.

Electrical characteristics
--------------------------

Every figure comes from CI's ``signoff run`` at commit e63ba62. The source
column says what was simulated: "extracted" means int1 from its drawn layout
with the other blocks as schematics with estimated wire loads, "schematic"
means a bench of blocks that are not drawn, and "model" means the real-number
model with its parameters taken from those block runs at the same corner
(and, for the trim rows, the same mismatch sample).

=================================  ===============  =========  ===========  ===========  ==========
characteristic                     condition        tt         ss_1v08_m40  ff_1v32_125  source
=================================  ===============  =========  ===========  ===========  ==========
SNDR, min 76 dB                    -6 dBFS, 2 kHz,  77.15 dB   77.67 dB     76.01 dB     model
                                   4 kHz band,
                                   lowest of 5
                                   seeds
offset after trim, max 0.5 mV      20 samples,      0.127 mV   0.134 mV     0.118 mV     model
                                   largest
gain error after trim, max 0.2%    20 samples,      0.025%     0.021%       0.019%       model
                                   largest
offset before trim                 mean ± 3 sigma   -3.25 to   -3.17 to     -3.32 to     model
                                                    2.96 mV    2.83 mV      3.18 mV
bitstream mean error, max 2%       ±0.15 V and the  0%         0.5%         0.5%         extracted
                                   test bitstream,
                                   400 cycles,
                                   worst
model against transistors,         same cases,      0.5%       0.5%         0.5%         model and
max 1.5%                           worst                                                 extracted
sine amplitude error, max 1%       -6 dBFS, 4 kHz   0.0082%                              extracted
supply current, max 380 uA         converting       187.2 uA                             extracted
                                   +0.15 V
overload recovery                  1.5 times full   54         48           65           extracted
                                   scale for 40                                          (model 46,
                                   cycles, then                                          45 and 47)
                                   +0.15 V
int1 OTA DC gain, min 55 dB        loaded by int2   59.9 dB    61.4 dB      58.4 dB      extracted
int1 phase margin, min 60 deg      integrating      91.5 deg   74.7 deg     84.3 deg     extracted
                                   phase
int2 phase margin, min 60 deg      integrating      81.8 deg   68.7 deg     75.0 deg     schematic
                                   phase
bias start-up after the ramp,      1 us and 1 ms    1.36 us    1.83 us      0.44 us      schematic
max 20 us                          ramps, worst
comparator offset                  mean ± 3 sigma   -14.3 to   -13.3 to     -16.8 to     schematic
                                                    14.8 mV    14.1 mV      15.6 mV
=================================  ===============  =========  ===========  ===========  ==========

The bitstream mean is read in steps of one bit in 400, 0.5% of full scale.
The overload recovery is counted in cycles from the return to +0.15 V until
the mean of y over the last 32 cycles is back within one bit of 0.25 for good.
The project holds it to two windows, 64 cycles, which ff_1v32_125 misses by
one cycle (signoff/pending).

The SNDR holds at every corner, with 0.01 dB to spare at ff_1v32_125, but it
misses 76 dB at the crossing ss, 1.08 V, 125 °C (75.90 dB), and the 80 dB
aimed at is missed too. The flicker noise of int1's OTA, an estimate from
``.noise`` because ngspice has no periodic noise analysis, sets the floor
(doc/notes/model.rst). The trim measures the test mode and corrects normal
mode. The two modes differ by less than 0.06 mV of offset and 0.003% of gain,
so what the trim leaves is mostly the counting error of one part in 8192
(73 uV) and noise.

At the crossings that the supply, temperature and process ranges allow
beyond the three corners (ss at 1.08 V and 125 °C, ff at 1.08 V and 125 °C, ff
at 1.32 V and -40 °C, and typical transistors with both extremes of the
passives), every block row of signoff/kaoda_crossings.toml holds, the trim
leaves at most 0.083 mV and 0.026% over 4 samples, and the SNDR is 75.90 to
78.43 dB.

The calibration logic has no corner of its own in these rows. Its bench
around the model finds no failure and words within 2.20 counts of the
injected values, its reset test in Icarus sees no unknown output, and the
routed block meets timing at the kit's slow and fast corners with a 5%
derate (setup slack 390.80 ns, hold slack 0.109 ns) with no routing,
antenna or limit violation, on 86,514 um² of cells in a 567 um square die
(doc/notes/flow.rst).

Curves
------

.. figure:: plots/spectrum_tt.png

   Output spectrum at -6 dBFS and 2015.6 Hz, 262144 cycles (model at tt, seed 1).

.. figure:: plots/sndr_amplitude.png

   SNDR in the 4 kHz band against input amplitude (model at tt and at
   ff_1v32_125, the worst corner, seed 1). Between -5 and 0 dBFS the loop
   overloads.

.. figure:: plots/trim_residuals.png

   Offset and gain error left after trim for each of 20 mismatch samples at
   the three corners (model on each sample's block runs, trim bench).

.. figure:: plots/int1_loop_tt.png

   int1's differential and common-mode loop gain in the integrating phase
   (extracted int1 at tt, int1_loop bench).

.. figure:: plots/int1_layout.png

   The drawn first integrator, 75153 um² (layout/kaoda_int1.py).

.. figure:: plots/waveform_tt.png

   Power-up and the first 30 cycles converting +0.15 V (extracted int1 at
   tt, waveform bench).

``make plots`` writes these files. The spectrum, SNDR and residual plots
read the sndr and trim runs of a ``signoff run``; the plots above used CI's
run at commit e63ba62.
