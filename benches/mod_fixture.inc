* kaoda_mod in its bench: the macro and the logic input on y
* kaoda/bench.py adds the supplies, reference, clocks and stimulus of each segment.

* The summing nodes, the bottom plates in the non-overlap gaps and the CMFB
* capacitors float between switches, so every node gets 100 GOhm to ground.
.option rshunt=1e11

.include cells/kaoda_mod.spice
xdut vdd 0 inp inn refp refn vcm p1 p2 test tdata y ready kaoda_mod

cy y 0 10f
