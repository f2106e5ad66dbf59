int1 output common mode under its own SC CMFB, clocked, with int2 as the load

* supply, reference and common mode ramp up together over 2 us, and the run
* starts from zero (tran uic) because the switched integrators have no DC
* operating point
vsupply vdd 0 pwl(0 0 2u {vdd})
vground vss 0 0
vrefp_source refp_s 0 pwl(0 0 2u {vdd/2+0.3})
rrefp refp_s refp 5
crefp refp 0 10n
vrefn_source refn_s 0 pwl(0 0 2u {vdd/2-0.3})
rrefn refn_s refn 5
crefn refn 0 10n
vcm_source vcm_s 0 pwl(0 0 2u {vdd/2})
rcm vcm_s vcm 5
ccm vcm 0 10n

* OTA currents and vcmi from the bias block
xbias ib1 ib2 vcmi ready vdd vss kaoda_bias

* modulator input at vcm
rinp vcm inp 1k
rinn vcm inn 1k

* two phases from the logic supply, 10 ns gaps
vp1 p1_source 0 pulse(0 {vddd} 2n 2n 2n 474.28n 976.5625n)
rp1 p1_source p1 50
vp2 p2_source 0 pulse(0 {vddd} 490.28n 2n 2n 474.28n 976.5625n)
rp2 p2_source p2 50

* normal mode, and y repeating 1, 0, 0, 1 so that u1 and u2 stay bounded
* with the input at vcm. y moves 3 ns after p2 falls, as the comparator does.
vtest test_source 0 0
rtest test_source test 50
vtdata tdata_source 0 0
rtdata tdata_source tdata 50
vy y_source 0 pulse({vddd} 0 971.5625n 2n 2n 1951.125n 3906.25n)
ry y_source y 50

xclk p1 p2 test tdata y p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b
+ s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b clkc vdd vss kaoda_clkgen
cclkc clkc vss 20f

* integrators, int2 sampling int1, each on its own SC CMFB
xint1 inp inn refp refn vcm vcmi ib1 u1p u1n u1p u1n sum1p sum1n cmc1
+ p1t p1t_b p2t p2t_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b
+ dy dy_b dn dn_b vdd vss kaoda_int1
xint2 u1p u1n refp refn vcm vcmi ib2 u2p u2n u2p u2n sum2p sum2n cmc2
+ p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b dy dy_b dn dn_b vdd vss kaoda_int2
cw_u1p u1p vss 20f
cw_u1n u1n vss 20f
cw_u2p u2p vss 15f
cw_u2n u2n vss 15f

.control
save u1p u1n vcm vdd
set period = 976.5625n
let cycles = 20
let stop = cycles*$period
tran 5n $&stop uic

* output common mode late in p1 and late in p2 of the last two cycles
set healthy = 1
let last = time[length(time)-1]
if last < stop*0.999
  echo "FAIL: the transient stopped at $&last s"
  set healthy = 0
else
  let common = (v(u1p) + v(u1n))/2 - v(vcm)

  * A failed meas keeps its old value, so each one starts from 1 V, which no
  * real error reaches.
  let cm_p1_before = 1
  let cm_p2_before = 1
  let cm_p1_last = 1
  let cm_p2_last = 1
  let t_p1 = (cycles - 2)*$period + 470n
  let t_p2 = (cycles - 2)*$period + 960n
  meas tran cm_p1_before find common at=$&t_p1 > /dev/null
  meas tran cm_p2_before find common at=$&t_p2 > /dev/null
  let t_p1 = (cycles - 1)*$period + 470n
  let t_p2 = (cycles - 1)*$period + 960n
  meas tran cm_p1_last find common at=$&t_p1 > /dev/null
  meas tran cm_p2_last find common at=$&t_p2 > /dev/null
  let before_mv = 1000*cm_p1_before
  let last_mv = 1000*cm_p1_last
  echo "output common mode error late in p1: $&before_mv mV, then $&last_mv mV"
  let before_mv = 1000*cm_p2_before
  let last_mv = 1000*cm_p2_last
  echo "output common mode error late in p2: $&before_mv mV, then $&last_mv mV"
  if (cm_p1_before = 1) | (cm_p2_before = 1) | (cm_p1_last = 1) | (cm_p2_last = 1)
    echo "FAIL: a common-mode measurement failed"
    set healthy = 0
  end

  * settled means each phase moved by less than 1 mV over the last cycle
  if (abs(cm_p1_last - cm_p1_before) > 1m) | (abs(cm_p2_last - cm_p2_before) > 1m)
    echo "FAIL: the output common mode has not settled"
    set healthy = 0
  end
  let cm_error = cm_p1_last
  if abs(cm_p2_last) > abs(cm_p1_last)
    let cm_error = cm_p2_last
  end
  let cm_error_mv = cm_error*1000
  if abs(cm_error) > 0.01
    echo "FAIL: output common mode $&cm_error_mv mV from vcm"
    set healthy = 0
  end
end
rusage totcputime

if $healthy = 1
  echo "cm_error_mv = $&cm_error_mv"
else
  echo "cm_error_mv withheld: the transient or the settling check failed"
end
.endc
.end
