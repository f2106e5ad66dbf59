* int1 in its loop with the comparator left out: y comes from the bench
* kaoda/int1.py adds the supplies, reference, clocks and stimulus.

.option rshunt=1e11

xbias ib1 ib2 vcmi ready vdd 0 kaoda_bias
xclk p1 p2 test tdata y p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b
+ s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b clkc vdd 0 kaoda_clkgen
xint1 inp inn refp refn vcm vcmi ib1 u1p u1n u1p u1n sum1p sum1n cmc1
+ p1t p1t_b p2t p2t_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b
+ dy dy_b dn dn_b vdd 0 kaoda_int1
xint2 u1p u1n refp refn vcm vcmi ib2 u2p u2n u2p u2n sum2p sum2n cmc2
+ p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b dy dy_b dn dn_b vdd 0 kaoda_int2

* wiring between blocks, as in kaoda_mod
cw_u1p u1p 0 20f
cw_u1n u1n 0 20f
cw_u2p u2p 0 15f
cw_u2n u2n 0 15f
cw_vcmi vcmi 0 30f
cclkc clkc 0 20f
