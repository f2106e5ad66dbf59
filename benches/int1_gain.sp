int1 open-loop DC gain with p1 held and int2 as the load

* supply and levels
vsupply vdd 0 {vdd}
vground vss 0 0
vcm_source vcm_s 0 {vdd/2}
rcm vcm_s vcm 5
ccm vcm 0 10n
vrefp_source refp_s 0 {vdd/2+0.3}
rrefp refp_s refp 5
crefp refp 0 10n
vrefn_source refn_s 0 {vdd/2-0.3}
rrefn refn_s refn 5
crefn refn 0 10n

* OTA currents and vcmi from the bias block
xbias ib1 ib2 vcmi ready vdd vss kaoda_bias

* modulator input at vcm
rinp vcm inp 1k
rinn vcm inn 1k

* switch controls held in p1, normal mode, y = 1
vhigh high 0 {vddd}
vlow low 0 0
rp1t high p1t 50
rp1tb low p1t_b 50
rp2t low p2t 50
rp2tb high p2t_b 50
rp1d high p1d 50
rp1db low p1d_b 50
rp2d low p2d 50
rp2db high p2d_b 50
rs1in high s1in 50
rs1inb low s1in_b 50
rs1tp low s1tp 50
rs1tpb high s1tp_b 50
rs1tn low s1tn 50
rs1tnb high s1tn_b 50
rdy high dy 50
rdyb low dy_b 50
rdn low dn 50
rdnb high dn_b 50

* integrators, int2 sampling int1
xint1 inp inn refp refn vcm vcmi ib1 u1p u1n u1p u1n sum1p sum1n cmc1
+ p1t p1t_b p2t p2t_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b
+ dy dy_b dn dn_b vdd vss kaoda_int1
xint2 u1p u1n refp refn vcm vcmi ib2 u2p u2n u2p u2n sum2p sum2n cmc2
+ p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b dy dy_b dn dn_b vdd vss kaoda_int2
cw_u1p u1p vss 20f
cw_u1n u1n vss 20f
cw_u2p u2p vss 15f
cw_u2n u2n vss 15f

* differential output target of the int1 servo, swept for the gain
vtarget target 0 0

* DC servos
* Each one senses an error, filters it with an RC of 1e6 s and injects a
* current of 10 uA/V into a floating node, so it sets the operating point and
* is open above 1 Hz. At 125 C about 1 nA leaks from cmc, which a weaker
* servo turns into several mV of common-mode error.
bdiff1 ediff1 0 v = v(u1p) - v(u1n) - v(target)
rdiff1 ediff1 fdiff1 1meg
cdiff1 fdiff1 0 1
gdiff1p sum1p 0 fdiff1 0 10u
gdiff1n 0 sum1n fdiff1 0 10u
bsum1 esum1 0 v = v(vcmi) - (v(sum1p) + v(sum1n))/2
rsum1 esum1 fsum1 1meg
csum1 fsum1 0 1
gsum1p 0 sum1p fsum1 0 10u
gsum1n 0 sum1n fsum1 0 10u
bcmc1 ecmc1 0 v = (v(u1p) + v(u1n))/2 - v(vcm)
rcmc1 ecmc1 fcmc1 1meg
ccmc1 fcmc1 0 1
gcmc1 0 cmc1 fcmc1 0 10u

bdiff2 ediff2 0 v = v(u2p) - v(u2n)
rdiff2 ediff2 fdiff2 1meg
cdiff2 fdiff2 0 1
gdiff2p sum2p 0 fdiff2 0 10u
gdiff2n 0 sum2n fdiff2 0 10u
bsum2 esum2 0 v = v(vcmi) - (v(sum2p) + v(sum2n))/2
rsum2 esum2 fsum2 1meg
csum2 fsum2 0 1
gsum2p 0 sum2p fsum2 0 10u
gsum2n 0 sum2n fsum2 0 10u
bcmc2 ecmc2 0 v = (v(u2p) + v(u2n))/2 - v(vcm)
rcmc2 ecmc2 fcmc2 1meg
ccmc2 fcmc2 0 1
gcmc2 0 cmc2 fcmc2 0 10u

.nodeset v(u1p)={vdd/2} v(u1n)={vdd/2} v(u2p)={vdd/2} v(u2n)={vdd/2}
+ v(sum1p)=0.32 v(sum1n)=0.32 v(sum2p)=0.32 v(sum2n)=0.32 v(cmc1)=0.3 v(cmc2)=0.3

.control
save u1p u1n u2p u2n sum1p sum1n vcm cmc1 cmc2 xint1.vbn xint2.vbn vsupply#branch
save vdd
save xint1.cmtp xint1.cmtn xint1.cmbp xint1.cmbn xint2.cmtp xint2.cmtn xint2.cmbp xint2.cmbn
op

* operating point health
set healthy = 1
let cm_error = (v(u1p) + v(u1n))/2 - v(vcm)
let diff_error = v(u1p) - v(u1n)
echo "output common mode error $&cm_error V, differential output $&diff_error V"
if abs(cm_error) > 0.01
  echo "FAIL: output common mode more than 10 mV from vcm"
  set healthy = 0
end
if abs(diff_error) > 0.01
  echo "FAIL: differential output more than 10 mV from zero"
  set healthy = 0
end

* The SC CMFB settles where cmc equals vbn, so a servo that needs another cmc
* for the output common mode points at a wrong CMFB reference or bias. With p1
* held, the switched capacitors also show the set point that the CMFB is
* really wired to.
let cmc_offset_1 = v(cmc1) - v(xint1.vbn)
let cmc_offset_2 = v(cmc2) - v(xint2.vbn)
let set_point_1 = (v(u1p) + v(u1n) - v(xint1.cmbp) + v(xint1.cmtp) - v(xint1.cmbn) + v(xint1.cmtn))/2
let set_point_2 = (v(u2p) + v(u2n) - v(xint2.cmbp) + v(xint2.cmtp) - v(xint2.cmbn) + v(xint2.cmtn))/2
let set_offset_1 = v(cmc1) - set_point_1
let set_offset_2 = v(cmc2) - set_point_2
echo "cmc - vbn $&cmc_offset_1 V in int1, $&cmc_offset_2 V in int2"
echo "cmc - CMFB set point $&set_offset_1 V in int1, $&set_offset_2 V in int2"
if (abs(cmc_offset_1) > 0.01) | (abs(set_offset_1) > 0.01)
  echo "FAIL: int1 cmc more than 10 mV from vbn or from its CMFB set point"
  set healthy = 0
end
if (abs(cmc_offset_2) > 0.01) | (abs(set_offset_2) > 0.01)
  echo "FAIL: int2 cmc more than 10 mV from vbn or from its CMFB set point"
  set healthy = 0
end

* Saturation of int1's OTA: every MOSFET's vds and vdsat go to a dump that
* kaoda.saturation (the bench's post) reads, because the extracted int1
* names the OTA's devices otherwise than the schematic. Its margins of xm4
* and xm8 are the folding node's and the load drain's headroom.
show n : vds vdss > saturation_op.txt

* supply current, for the notes
let supply_ua = -vsupply#branch*1e6
echo "supply current of the bias block and both integrators $&supply_ua uA"

* output swept from -0.64 V to 0.64 V differential in 20 mV steps
dc vtarget -0.64 0.64 0.02
let output = v(u1p) - v(u1n)
let input = v(sum1p) - v(sum1n)
let npoints = length(output)
if npoints = 65
  let center = 32
  let gain_center = (output[center+1] - output[center-1])/(input[center+1] - input[center-1])
  let dc_gain = db(abs(gain_center))

  * Points 12 and 52 sit at -0.40 V and +0.40 V differential, the -6 dBFS
  * peak (0.20 V a side), and points 2 and 62 at the test-mode peak (0.30 V
  * a side). Each figure is the worse of its two signs.
  let gain_020_low = db(abs((output[13] - output[11])/(input[13] - input[11])))
  let gain_020_high = db(abs((output[53] - output[51])/(input[53] - input[51])))
  let gain_030_low = db(abs((output[3] - output[1])/(input[3] - input[1])))
  let gain_030_high = db(abs((output[63] - output[61])/(input[63] - input[61])))
  let gain_020 = gain_020_low
  if gain_020_high < gain_020
    let gain_020 = gain_020_high
  end
  let gain_030 = gain_030_low
  if gain_030_high < gain_030
    let gain_030 = gain_030_high
  end
  let swing_020_low = output[12]
  let swing_020_high = output[52]
  let swing_030_low = output[2]
  let swing_030_high = output[62]
  echo "gain $&gain_020_low dB at $&swing_020_low V and $&gain_020_high dB at $&swing_020_high V differential"
  echo "gain $&gain_030_low dB at $&swing_030_low V and $&gain_030_high dB at $&swing_030_high V differential"
else
  echo "FAIL: the DC sweep stopped after $&npoints points"
  set healthy = 0
end
rusage totcputime

if $healthy = 1
  echo "dc_gain_db = $&dc_gain"
  echo "gain_020_db = $&gain_020"
  echo "gain_030_db = $&gain_030"
else
  echo "gain withheld: the operating point or the sweep check failed"
end
.endc
.end
