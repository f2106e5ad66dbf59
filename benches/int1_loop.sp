int1 loop stability in the integrating and the holding phase (Tian probe, differential and common mode)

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

* switch controls
* hold = 0 holds p2, hold = 1 holds p1 in normal mode with y = 1
.param hold = 0
vhigh high 0 {vddd}
vlow low 0 0
vphase1 phase1 0 {vddd*hold}
vphase2 phase2 0 {vddd*(1-hold)}
rp1t phase1 p1t 50
rp1tb phase2 p1t_b 50
rp2t phase2 p2t 50
rp2tb phase1 p2t_b 50
rp1d phase1 p1d 50
rp1db phase2 p1d_b 50
rp2d phase2 p2d 50
rp2db phase1 p2d_b 50
rs1in phase1 s1in 50
rs1inb phase2 s1in_b 50
rs1tp low s1tp 50
rs1tpb high s1tp_b 50
rs1tn low s1tn 50
rs1tnb high s1tn_b 50
rdy phase1 dy 50
rdyb phase2 dy_b 50
rdn low dn 50
rdnb high dn_b 50

* integrators, int1 broken at the ota/out split
xint1 inp inn refp refn vcm vcmi ib1 u1p u1n ota1p ota1n sum1p sum1n cmc1
+ p1t p1t_b p2t p2t_b p2d p2d_b s1in s1in_b s1tp s1tp_b s1tn s1tn_b
+ dy dy_b dn dn_b vdd vss kaoda_int1
xint2 u1p u1n refp refn vcm vcmi ib2 u2p u2n u2p u2n sum2p sum2n cmc2
+ p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b dy dy_b dn dn_b vdd vss kaoda_int2
cw_u1p u1p vss 20f
cw_u1n u1n vss 20f
cw_u2p u2p vss 15f
cw_u2n u2n vss 15f

* Tian probes
vprobep u1p ota1p dc 0 ac 0
vproben u1n ota1n dc 0 ac 0
iprobep 0 u1p dc 0 ac 0
iproben 0 u1n dc 0 ac 0

* DC servos
* Each one senses an error, filters it with an RC of 1e6 s and injects a
* current of 10 uA/V into a floating node, so it sets the operating point and
* is open above 1 Hz. At 125 C about 1 nA leaks from cmc, which a weaker
* servo turns into several mV of common-mode error.
bdiff1 ediff1 0 v = v(u1p) - v(u1n)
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
save u1p u1n vcm cmc1 cmc2 xint1.vbn xint2.vbn vprobep#branch vproben#branch
save u2p u2n xint1.cmtp xint1.cmtn xint1.cmbp xint1.cmbn xint2.cmtp xint2.cmtn xint2.cmbp xint2.cmbn
set healthy = 1
let pass = 0
while pass < 2
  if pass = 1
    alterparam hold = 1
    reset
    set held = "p1"
  else
    set held = "p2"
  end
  op

  * operating point health
  let cm_error = (v(u1p) + v(u1n))/2 - v(vcm)
  let diff_error = v(u1p) - v(u1n)
  echo "$held held: output common mode error $&cm_error V, differential output $&diff_error V"
  if abs(cm_error) > 0.01
    echo "FAIL: output common mode more than 10 mV from vcm with $held held"
    set healthy = 0
  end
  if abs(diff_error) > 0.01
    echo "FAIL: differential output more than 10 mV from zero with $held held"
    set healthy = 0
  end

  * The SC CMFB settles where cmc equals vbn, so a servo that needs another
  * cmc for the output common mode points at a wrong CMFB reference or bias.
  * With p1 held, the switched capacitors also show the set point that the
  * CMFB is really wired to.
  let cmc_offset_1 = v(cmc1) - v(xint1.vbn)
  let cmc_offset_2 = v(cmc2) - v(xint2.vbn)
  echo "$held held: cmc - vbn $&cmc_offset_1 V in int1, $&cmc_offset_2 V in int2"
  if pass = 1
    let set_point_1 = (v(u1p) + v(u1n) - v(xint1.cmbp) + v(xint1.cmtp) - v(xint1.cmbn) + v(xint1.cmtn))/2
    let set_point_2 = (v(u2p) + v(u2n) - v(xint2.cmbp) + v(xint2.cmtp) - v(xint2.cmbn) + v(xint2.cmtn))/2
  else
    let set_point_1 = v(xint1.vbn)
    let set_point_2 = v(xint2.vbn)
  end
  let set_offset_1 = v(cmc1) - set_point_1
  let set_offset_2 = v(cmc2) - set_point_2
  echo "$held held: cmc - CMFB set point $&set_offset_1 V in int1, $&set_offset_2 V in int2"
  if (abs(cmc_offset_1) > 0.01) | (abs(set_offset_1) > 0.01)
    echo "FAIL: int1 cmc more than 10 mV from vbn or from its CMFB set point with $held held"
    set healthy = 0
  end
  if (abs(cmc_offset_2) > 0.01) | (abs(set_offset_2) > 0.01)
    echo "FAIL: int2 cmc more than 10 mV from vbn or from its CMFB set point with $held held"
    set healthy = 0
  end

  * Saturation of int1's OTA: every MOSFET's vds and vdsat go to a dump that
  * kaoda.saturation (the bench's post) reads, because the extracted int1
  * names the OTA's devices otherwise than the schematic
  if pass = 1
    show n : vds vdss > saturation_p1.txt
  else
    show n : vds vdss > saturation_p2.txt
  end

  * differential mode, voltage then current injection
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac dec 20 100 10g
  set run_1 = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 20 100 10g
  set run_2 = $curplot

  * common mode, voltage then current injection
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @iproben[acphase] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 0
  ac dec 20 100 10g
  set run_3 = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 20 100 10g
  set run_4 = $curplot
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0

  * Tian's loop gain
  let v1 = ({$run_1}.v(u1p) - {$run_1}.v(u1n))/2
  let i1 = ({$run_1}.vprobep#branch - {$run_1}.vproben#branch)/2
  let v2 = ({$run_2}.v(u1p) - {$run_2}.v(u1n))/2
  let i2 = ({$run_2}.vprobep#branch - {$run_2}.vproben#branch)/2
  let loop_dm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let v3 = ({$run_3}.v(u1p) + {$run_3}.v(u1n))/2
  let i3 = ({$run_3}.vprobep#branch + {$run_3}.vproben#branch)/2
  let v4 = ({$run_4}.v(u1p) + {$run_4}.v(u1n))/2
  let i4 = ({$run_4}.vprobep#branch + {$run_4}.vproben#branch)/2
  let loop_cm = -1/(1 - 1/(2*(i3*v4 - v3*i4) + v3 + i4))
  let freq = real({$run_1}.frequency)

  * unity-gain crossings, interpolated in log frequency
  let npoints = length(freq)
  let logf = log10(freq)
  let magnitude_dm = mag(loop_dm)
  let phase_dm = cph(loop_dm)*180/pi
  let magnitude_cm = mag(loop_cm)
  let phase_cm = cph(loop_cm)*180/pi
  let found_dm = 0
  let found_cm = 0
  let k = 1
  while k < npoints
    if (found_dm = 0) & (magnitude_dm[k-1] >= 1) & (magnitude_dm[k] < 1)
      let t = log10(magnitude_dm[k-1])/(log10(magnitude_dm[k-1]) - log10(magnitude_dm[k]))
      let ugf_dm = 10^(logf[k-1] + t*(logf[k] - logf[k-1]))
      let pm_dm = 180 + phase_dm[k-1] + t*(phase_dm[k] - phase_dm[k-1])
      let found_dm = 1
    end
    if (found_cm = 0) & (magnitude_cm[k-1] >= 1) & (magnitude_cm[k] < 1)
      let t = log10(magnitude_cm[k-1])/(log10(magnitude_cm[k-1]) - log10(magnitude_cm[k]))
      let ugf_cm = 10^(logf[k-1] + t*(logf[k] - logf[k-1]))
      let pm_cm = 180 + phase_cm[k-1] + t*(phase_cm[k] - phase_cm[k-1])
      let found_cm = 1
    end
    let k = k + 1
  end
  let low_dm_db = db(magnitude_dm[0])
  let low_dm_phase = phase_dm[0]
  let low_cm_db = db(magnitude_cm[0])
  let low_cm_phase = phase_cm[0]
  echo "$held held: loop gain at 100 Hz, differential $&low_dm_db dB at $&low_dm_phase deg, common mode $&low_cm_db dB at $&low_cm_phase deg"
  if found_dm = 0
    echo "FAIL: no unity-gain crossing of the differential loop with $held held"
    set healthy = 0
  else
    set pm_dm_{$&pass} = "$&pm_dm"
    let ugf_mhz = ugf_dm/1e6
    set ugf_dm_{$&pass} = "$&ugf_mhz"
  end
  if found_cm = 0
    echo "FAIL: no unity-gain crossing of the common-mode loop with $held held"
    set healthy = 0
  else
    set pm_cm_{$&pass} = "$&pm_cm"
    let ugf_mhz = ugf_cm/1e6
    set ugf_cm_{$&pass} = "$&ugf_mhz"
  end

  * loop gain in p2 for the datasheet plot
  if pass = 0
    wrdata loop_gain.txt magnitude_dm phase_dm magnitude_cm phase_cm
  end
  let pass = pass + 1
end
rusage totcputime

if $healthy = 1
  echo "phase_margin_deg = $pm_dm_0"
  echo "cm_phase_margin_deg = $pm_cm_0"
  echo "unity_gain_mhz = $ugf_dm_0"
  echo "cm_unity_gain_mhz = $ugf_cm_0"
  echo "hold_phase_margin_deg = $pm_dm_1"
  echo "hold_cm_phase_margin_deg = $pm_cm_1"
  echo "hold_unity_gain_mhz = $ugf_dm_1"
else
  echo "margins withheld: the operating point or the crossing check failed"
end
.endc
.end
