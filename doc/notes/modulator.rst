Whole-modulator notes
=====================

The whole-modulator benches (mean400, sine, supply, overload and waveform) run
``kaoda_mod`` with every block on transistors, about 330 MOSFETs and 250 unit
capacitors. They are command benches in ``kaoda/bench.py``, which writes the
decks from the corner's header and the cells. ``benches/mod_fixture.inc``
holds the macro and the load on y, and the script adds the supply, reference
and vcm (ramped from zero over 2 us, decoupled through 5 ohm and 10 nF), the
two phases from the logic supply through 50 ohm with 2 ns edges and 10 ns
gaps, the input through 1 kOhm and, for the test case, test and tdata as the
logic drives them (tdata launched 2 ns after each rise of p2). A DC input
that steps, as in the overload bench, moves 300 ns before the cycle whose p1
samples it, while Cs1's bottom plates sit at vcm.

How a run goes
--------------

A run is cut into segments. The first one starts from zero (``tran uic``)
with the supply ramp and the bias start-up and covers six cycles with the
step held to at most 5 ns, and each later one covers 40 cycles. The cut lies 488 ns into a cycle, after p1d has fallen and
before p2 rises. A segment ends by printing every node voltage of the circuit
(about 290, the device-internal nodes aside), and the next segment starts
from them as ``.ic`` lines without ``uic``, so ngspice's initial solution
holds them and the model-internal nodes follow. The clock, reference and
stimulus sources are shifted to the segment's start. Every decision of the comparator from cycle 8 on is checked. y must hold one
level from 30 ns after p2 falls until p2 falls again, and where u2 is more than
5 mV from zero 0.5 ns before p2 falls, y must be its sign. The check runs on
each segment as soon as it ends, and once more on the whole record.

A segment that stalls with "timestep too small", or whose decisions fail the
check, is run again from the same state with another output step and with its
windows shifted by 25 ps, up to four attempts, so a stall costs one
segment and not the run. The log and deck of each failed attempt stay in the
run's folder as segmentN.attemptM, and the bench prints one line for each
(stall or rejected) and their counts as stalls and rejected_segments. Any
other ngspice error, a fourth failure of one segment, a node that ends a
segment as NaN or outside the rails, or a decision that fails the check on
the whole record fails the bench. A decision that went against u2 in the
circuit would go against it at every step, so the retry does not hide a
circuit fault; it only discards a segment whose time points put the latch on
the wrong side. The counted bits are the checked decisions, so a bitstream
never reaches a figure without its check. Every whole-modulator bench prints
decisions_checked, stalls, rejected_segments, discarded_wrong_decisions (the
decisions that failed in the attempts that were run again), segments, cpu_s,
cpu_s_per_cycle and points_per_cycle beside its row's figure. Each ngspice
run takes one thread (``set num_threads=1``); ngspice evaluates the devices
on two threads by default.

Overload and recovery
---------------------

A rail or current telemetry input can go past full scale. The overload bench
settles 16 cycles at +0.15 V, drives +0.9 V differential (1.5 times full
scale) through 1 kOhm for 40 cycles, and returns to +0.15 V for 160 cycles.
Its figure, recovery_cycles, counts the cycles from the return until the mean
of y over the last 32 cycles is within one bit (2/32) of 0.25 and stays there
to the end of the record, which must run on for at least another window.
During the overload both integrators run into the end of their OTAs' range
(u2 reaches 1.07 to 1.30 V differential), and the loop can come back only
because they stop there: the ideal loop without a clip does not recover from
1.5 times full scale at all and falls into a limit cycle. The model runs the
same stimulus with its parameters from this corner's block runs, compression
and clip included, and prints model_recovery_cycles.

``signoff sim signoff/kaoda.toml overload --corner tt`` and ``--corner
ss_1v08_m40,ff_1v32_125`` at commit e96c520 (int1 extracted, int2 still at
full scale, the other blocks as schematics) gave:

=============  ===============  ===================  ==========  ===================  ======
corner         recovery_cycles  model_recovery       u2 peak     decisions checked    stalls
=============  ===============  ===================  ==========  ===================  ======
tt             46               46                   1.185 V     204                  0
ss_1v08_m40    36               45                   1.069 V     205                  0
ff_1v32_125    47               47                   1.296 V     208                  0
=============  ===============  ===================  ==========  ===================  ======

A window of 32 cycles is most of that figure. The project's row
overload_recovery holds it to at most 64 cycles, two windows, at the three
corners. With int2 at half scale, CI's run at commit e63ba62 read 54, 48 and
65 cycles at tt, ss_1v08_m40 and ff_1v32_125 (201 to 205 decisions checked,
one decision discarded and its segment run again at ss_1v08_m40, no stall),
while the model read 46, 45 and 47. At half scale int2 winds twice as far in
loop units before its OTA stops, and the transistors now come back 3 to 18
cycles later than the model, whose compression and clip come from DC sweeps
and leave out what the OTAs and the CMFB do in a large transient. The row is
missed at ff_1v32_125 by one cycle and stands in signoff/pending.

Design failures
---------------

**No operating point.** The first runs stopped in the operating point with
"timestep too small" at the bias core. The switched modulator has no
well-defined DC state, and the beta multiplier has two. The first segment
starts from zero with the supply, the reference and vcm ramping together over
2 us, which is also how the chip powers up.

**Decisions taken by the solver.** With the tolerances of the first cut,
ngspice took steps of about 0.4 ns across the whole chain from the fall of p2
to y (the p2 gate, the drivers, clkc, the StrongARM regeneration and the SR
latch). The latch then resolved inside one step and its decision was
numerical. At tt 2 of 27 decisions went against u2 of -27 and +21 mV, and at
ff_1v32_125 3 of 56 against +50 to +135 mV. The same happened at the rise of
p2, where the comparator resets: a 0.43 ns step carried the NAND latch from
y = 0 to y = 1 while u2 was -289 mV. The fix is a PWL source whose corners put
breakpoints every 100 ps from 967.0 to 969.4 ns into each cycle (p2 falls from
966.56 to 968.56 ns) and from 490.8 to 492.8 ns (p2 rises from 490.28 ns).
After each breakpoint ngspice restarts at a tenth of the spacing, so the step
stayed under about 50 ps while the latch regenerated. A step limiter now does
the same at less cost (see Run time). In a short run with the
windows narrowed to 967.8 to 969.4 and 491.3 to 492.7 ns, 9 of 41 decisions
at tt and 7 of 41 at ff_1v32_125 went against u2 (up to 410 mV): at tt, y
fell in a 0.37 ns step that ended at 967.8 ns, before clkc had risen. The
windows therefore start where p2 starts to turn the first gate and end after
y has settled at ss_1v08_m40 (969.1 ns). With the full windows a 90-cycle run
at each of the three corners passed the check (80, 77 and 80 decisions
checked).

**Stalls.** Runs stopped now and then with "timestep too small", about 1 ns
into the fall of p2, at its rise and once in the supply ramp at ss. When
Newton fails in such a step the device states are left NaN and every smaller
step fails too. The most likely cause is that the PSP model has no voltage
limiting, so one large step across a chain of gates sends an iterate far
outside the rails. No tolerance, step or integration setting removed the
stalls from 433-cycle runs, which is why the runs are segmented. Rerunning a
segment with another step alone was not always enough: in one run a segment
stalled at the same time point with steps of 50, 42.5 and 35 ns, because the
breakpoints, not the step, set the time points there. Each attempt therefore
shifts the breakpoints as well.

Run time
--------

Almost all of a run's CPU is device evaluation (27 of 32 s in a 20-cycle
segment), so the CPU follows the Newton iterations, about 3.3 to 3.6 a time
point. At the configuration's reltol of 1e-4 a cycle costs two to three times
the CPU, so the long runs use reltol 1e-3, chgtol 1e-13, vntol 50 uV and
abstol 10 pA after the header's options, with an output step of 50 ns, and
they solve with KLU, which spends about 5% less of the run on factoring and
solving than Sparse on the same time points. ngspice evaluates the devices on
two threads unless told otherwise, which cost about a third more CPU for the
same run (12.5 s against 9.3 s for seven cycles). Every run now takes one.

The windows used to hold the step with breakpoint trains, every 100 ps across
both edges of p2 and every 250 ps across the rise of p1. After each
breakpoint ngspice drops to first order and restarts at a tenth of the gap to
the next one, so every gap cost four time points (steps of 10, 20, 40 and
30 ps) whatever the spacing, and 283 of a cycle's 363 time points fell in the
7.4 ns of windows. In CI's run at commit 8b478b1 a mean400 cycle took 360 to
373 time points and 1.47 to 1.62 s of CPU at the three corners, with up to
sixteen runs sharing the eight cores.

Now two breakpoints open each window, and two B sources drive sine bursts
onto dummy 1 pF capacitors across it (``step_limiter`` in ``kaoda/bench.py``).
ngspice bounds each step by the truncation error of every charge, and for a
sine that bound is a fixed fraction of the period. The bursts ride on 10 V,
so that the charge and not the current sets the tolerance, and the second
burst runs a quarter period behind the first, so that one of them is always
near its tightest bound. The period is 0.161 ns across the fall of p2,
0.23 ns across its rise and 0.575 ns across the rise of p1. Once past the two
opening breakpoints, the step then stays at 33 to 40 ps across the fall of p2
and at 22 to 58 ps across its rise, where the trains gave 10 to 53 ps, and
under 145 ps across the rise of p1, where they gave up to 130 ps. Each burst is a whole number of half periods, and
the bursts shift with each attempt as the breakpoints do. The tight settings
of ``make tolerance`` keep the breakpoint trains, so that run also checks the
limiter against the old way of holding the step.

We compared the settings on one 20-cycle segment at tt with +0.15 V, started
from the same state at cycle 46, with the drawn int1. A scratch script outside
the repository wrote the decks with ``kaoda.bench`` and changed one setting at
a time, with up to three runs sharing the machine, so the CPU figures carry
some noise and the Newton iterations are the steadier measure. The u2 gap is
the largest difference of u2 0.5 ns before a fall of p2 against the tight
settings over the same 20 cycles.

=========================================  ==========  ==========  =========  ========
setting                                    points      Newton      CPU        u2 gap
                                           a cycle     iterations  s a cycle  mV
                                                       a cycle
=========================================  ==========  ==========  =========  ========
breakpoint trains, Sparse (before)         363         1250        1.63       0.68
breakpoint trains, KLU                     363         1250        1.48       0.68
trains every 125 ps (312 ps at p1)         318         1128        1.39       3.56
one burst, 0.6 ns, no offset               228         1008        1.23       1.10
the same, a breakpoint at each burst end   234         1006        1.45       1.35
one burst, 0.8 ns, no offset               203         945         1.08       1.67
two bursts, 0.6 ns, no offset              283         1224        1.51       1.60
one burst, steps near 50 ps, trap          215         902         1.01       1.98
two bursts on 10 V, 0.23 ns                226         887         1.19       0.98
the same, 0.161 ns across the fall (now)   247         936         1.23-1.37  0.97
tight settings                             903         3299        3.80       0
=========================================  ==========  ==========  =========  ========

All of these checked their 20 decisions, none against u2, with the same bits
as the tight run. Without any window the segment stalled in its sixth cycle
after y lost its level. A single burst bounds the step tightly only near its
zero crossings, so the step grew towards each peak and about 55 time points
a cycle were rejected; the offset and the second burst brought that down to
about 20. A longer period saves little, because the larger steps need more
iterations each. The trapezoidal rule needed the fewest iterations but was
left out, because the benches keep the configuration's Gear integration. Run
alone one after the other, the segment with the trains and Sparse took 1.56
and 1.64 s of CPU a cycle, and with the step limiter and KLU 1.02 s (0.23 ns
in every window) and 1.23 and 1.37 s (as now). The CPU of a run moves by
about 10% with the load that the other work puts on the machine, so the
iterations (1250 against 936 a cycle, 25% fewer) are the better guide.

With 0.23 ns in every window, the full runs at tt read 0.25, -0.25 and 0.5
with no stall and no rejected segment (229 to 234 time points and 1.09 to
1.12 s of CPU a cycle), ss_1v08_m40 read 0.5 for the test bitstream and 0.25
for +0.15 V, the latter with three rejected segments as in CI's runs at
5f688b2 and f1bc233, and ff_1v32_125 read 0.255 for +0.15 V but stalled twice,
at 968.04 and 968.06 ns into cycles 103 and 394 ("trouble with node
xdut.xbias.vbn"), while the breakpoint trains had met no stall there. Both
stalled segments ran through with 0.161 ns across the fall of p2, and also
with 0.18 ns in every window, so the fall of p2 now has the shorter period.
The runs with the present settings (``signoff sim signoff/kaoda.toml mean400
--corner C --at stimulus=S``, drawn int1, three runs at a time on the shared
machine):

=====================  ======  =========  =======  ======  ========  =========  =========
corner, stimulus       mean    error      checked  stalls  rejected  points     CPU s
                                                           segments  a cycle    a cycle
=====================  ======  =========  =======  ======  ========  =========  =========
tt, +0.15 V            0.25    0 %        397      0       0         249.7      1.16
tt, -0.15 V            -0.25   0 %        397      0       0         250.0      1.24
tt, test               0.5     0 %        397      0       0         254.9      1.27
ss_1v08_m40, test      0.5     0 %        405      0       0         249.3      1.15
ss_1v08_m40, +0.15 V   0.25    0 %        401      1       2         247.0      1.44
ff_1v32_125, +0.15 V   0.255   0.5 %      399      0       0         245.7      1.17
ff_1v32_125, -0.15 V   -0.25   0 %        399      0       0         245.7      1.24
ff_1v32_125, test      0.5     0 %        406      0       0         250.9      1.25
=====================  ======  =========  =======  ======  ========  =========  =========

The sine at tt read an amplitude error of 0.052 % (257 decisions checked, no
stall, 250.8 time points and 1.27 s a cycle), supply_current 187.94 uA and
the waveform bench checked its 20 decisions, each with no stall and no
rejected segment. At ss_1v08_m40 with +0.15 V, y left its level in mid-cycle
after the decisions of cycles 70 and 395, the event that CI's runs met there,
and a third one (568.6 ns into cycle 300, during p2 with the latch quiet)
ended in a stall rather than a flip. Each cost one segment, and no decision
went against u2. Not run with the present settings: mean400 at
ss_1v08_m40 with -0.15 V, and the sine and supply at the tight tolerance. The step limiter brings a
mean400 cycle from 1250 to about 940 Newton iterations, which is short of
the 35 to 40% cut that the added benches need.

Tolerances tightened
--------------------

``make tolerance`` runs the whole-modulator rows and the trim bench (once int1_coefficients) at tt
with the configuration's reltol of 1e-4 (no long-run options), Sparse,
breakpoint trains every 50 ps across the windows in place of the step limiter
and output steps of 20 to 11 ns. Against the normal settings at tt:

=====================  =====================  ==========================  ==========================
figure                 normal                 tight                       runs
=====================  =====================  ==========================  ==========================
mean400 +0.15 V        0 % (mean 0.25)        0 % (mean 0.25)             step limiter, drawn int1
mean400 -0.15 V        0 % (mean -0.25)       0 % (mean -0.25)            step limiter, drawn int1
mean400 test           0 % (mean 0.5)         0 % (mean 0.5)              step limiter, drawn int1
sine_amplitude         0.0243 %               0.0298 %                    8b478b1, schematic
supply_current         187.83 uA              187.78 uA                   8b478b1, schematic
int1_offset_gap        -0.0165 to 0.0152 mV   -0.0165 to 0.0168 mV        8b478b1, schematic
int1_gain_gap          -0.0014 to 0.0018 %    -0.0014 to 0.0005 %         8b478b1, schematic
=====================  =====================  ==========================  ==========================

The mean400 rows come from ``signoff sim signoff/kaoda.toml mean400 --corner
tt --at stimulus=S``, one stimulus a run, with and without
``KAODA_TOLERANCE=tight``, on the commit that brought the step limiter and
with the drawn int1 (the normal runs are in the table under Run time). The
tight runs took 4.14 to 4.23 s of CPU a cycle with 906 to 910 time points,
checked 400, 398 and 402 decisions and met no stall and no rejected segment.
The other rows are from commit 8b478b1 with int1 as schematic, where the
normal figures are CI's run and int1's gaps are over mismatch samples 1 to 4
in both. The tight sine then took 4.09 s a cycle. The sine and supply rows
were not run tight again with the step limiter. An earlier set of tight
mean400 runs at commit 301816b (the comparator's small input pair, no window
at p1's rise) read 0, 0 and 0.5 % (mean 0.495 for the test bitstream).

**A stall in every attempt of the power-up.** After the ready detector was
added to the bias block, the first segment of mean400 at ss_1v08_m40 (-0.15 V)
stalled in all four attempts, at 1.41 to 4.51 us, with "trouble with node
xdut.xbias.vbn", and another run there met two stalls in it. At -40 C and
1.08 V the bias core creeps on for about 2 us after the ramp (vbn from 0.02 to
0.27 V, ready at 4.36 us), and the 31 to 50 ns steps that suit the clocked
cycles are too coarse for that slow regeneration. The first segment now ends
after six cycles and takes at most 5 ns a step; the same deck with that limit
ran through. The three ss_1v08_m40 runs of mean400 then met no stall
(``signoff sim signoff/kaoda.toml mean400 --corner ss_1v08_m40 --at
stimulus=minus,test,plus`` at commit 301816b, schematic; about 500 s of CPU
each).

**A latch that flipped in mid-cycle.** In the same ``signoff run`` (commit
8292b90) mean400 failed at ss_1v08_m40 with the test bitstream: 574 ns into a
cycle, during p2 with clkc low and both latch inputs high, y went from 0 to
1.03 V in one 2.8 ns step while nothing else moved. Run again over the same
segment with another step limit, y held. The latch is bistable there, and a
Newton solve that lands on its other state in one step is a numerical event,
which the check caught as it should. A segment whose decisions fail the check
is now run again like a stalled one, and the count is printed.

**A retried stall that voided a good run.** In that run two runs that had
each survived a stall gave no value: the bench quoted ngspice's "timestep too
small" message in its stall line, and signoff voids a run whose output carries
an ngspice error. The stall lines now name the failed attempt's log, which
keeps the message, and the count stays a printed figure.

**A latch carried over at the rise of p1.** In the CI run at commit 301816b,
mean400 at tt with the test bitstream failed in segment 9 at every attempt:
after p2 fell with u2 at -18 mV the comparator decided y = 0, and 13.6 ns
later, as p1 rose, y went to 1.2 V in about 0.4 ns while clkc was high and
reset_b low, so the SR latch had only one state to be in. The same segment
with the configuration's reltol of 1e-4 (59 s of CPU for 20 cycles against
27 s) or with breakpoints every 200 ps from 2.0 to 6.0 ns into each cycle
(30 s) held y at 0 and gave no decision against u2, as did breakpoints every
250 ps and every 500 ps from 2.0 to 5.0 ns (28 and 27 s, 15% and 7% more
time points than the failing deck). The four attempts had
all failed because the edges of p1, unlike the breakpoint windows, do not
move with an attempt's shift. The rise of p1 now has breakpoints every 250 ps from 2.0 to 5.0 ns at every
corner, and the last attempt at a segment takes the configuration's own
tolerances, so a failure that the step settings all share meets other
numerics once before the bench gives up.

**Segments run again with the drawn int1.** In CI's run at commit 5f688b2,
with int1 extracted, mean400 at ss_1v08_m40 with +0.15 V ran three segments
again: once y rose to 1.1 V and twice to about 0.55 V in mid-cycle, which the
segment check caught; the second attempt at one segment and the third at the
other held, and the run read 0.245 (0.5% of full scale). That run cost 2.04 s
of CPU a cycle against 1.56 to 1.64 s for the other eight. The other eight
runs and the sine met no rejected segment. CI's run at f1bc233 repeated the
same three rejections, since the runs are deterministic. The first one's kept
deck, run again to the event with the comparator's nodes saved, shows how:
569 ns into the cycle, during p2 with clkc low, both latch nodes and both
NAND inputs at the rail and u2 steady, y and yb swapped in one 2.8 ns step
while nothing else moved. The SR latch is bistable there and the steps are
long, because the circuit is quiet, so one Newton solve landed on the latch's
other state. It is the same event as the flip at 574 ns in the ss_1v08_m40
test run above. A step limit during p2 would avoid it at some cost in CPU;
for now the segment check catches it and the segment is run again.
