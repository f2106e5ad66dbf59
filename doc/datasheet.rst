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
cal_done            out     the words are valid
cal_error           out     the gain word was outside 4096 to 16383, so the gain is not corrected
dout[23:0]          out     signed corrected output, ±2^21 is ±0.6 V, saturates at the ends
dout_valid          out     one cycle in 128, once calibration is done and flushed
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
