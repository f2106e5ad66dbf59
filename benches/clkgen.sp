kaoda clock generator delays, edges, non-overlap, decode and supply current

* supply and bench clocks
* gap is the time between one phase's falling edge and the other's rising
* edge. `signoff sim ... --at gap=2n` squeezes it to exercise the interlock.
.param gap=10n
vdd vdd 0 {vdd}
vp1 p1_source 0 PULSE(0 {vddd} 2n 2n 2n {484.28125n-gap} 976.5625n)
vp2 p2_source 0 PULSE(0 {vddd} 490.28125n 2n 2n {484.28125n-gap} 976.5625n)
rp1 p1_source p1 50
rp2 p2_source p2 50

* cycle by cycle (test, tdata, y): 001 010 111 100 110 101
* test and tdata move just after p2 rises, as the logic launches them, and y
* moves 3 ns after p2 falls, as the comparator does
vtest test_source 0 PWL(0 0 1471.5625n 0 1473.5625n {vddd})
vtdata tdata_source 0 PWL(0 0 495n 0 497n {vddd} 2448.125n {vddd} 2450.125n 0
+ 3424.6875n 0 3426.6875n {vddd} 4401.25n {vddd} 4403.25n 0)
vy y_source 0 PWL(0 {vddd} {981.5625n-gap} {vddd} {983.5625n-gap} 0 {1958.125n-gap} 0 {1960.125n-gap} {vddd}
+ {2934.6875n-gap} {vddd} {2936.6875n-gap} 0 {4887.8125n-gap} 0 {4889.8125n-gap} {vddd})
rtest test_source test 50
rtdata tdata_source tdata 50
ry y_source y 50

xdut p1 p2 test tdata y p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b s1in s1in_b s1tp s1tp_b
+ s1tn s1tn_b dy dy_b dn dn_b clkc vdd 0 kaoda_clkgen

* integrator switch gates and comparator clock
cp1t p1t 0 150f
cp1t_b p1t_b 0 150f
cp2t p2t 0 150f
cp2t_b p2t_b 0 150f
cp1d p1d 0 150f
cp1d_b p1d_b 0 150f
cp2d p2d 0 150f
cp2d_b p2d_b 0 150f
cs1in s1in 0 100f
cs1in_b s1in_b 0 100f
cs1tp s1tp 0 100f
cs1tp_b s1tp_b 0 100f
cs1tn s1tn 0 100f
cs1tn_b s1tn_b 0 100f
cdy dy 0 100f
cdy_b dy_b 0 100f
cdn dn 0 100f
cdn_b dn_b 0 100f
cclkc clkc 0 20f

.save v(vdd) i(vdd) v(p1) v(p2) v(clkc)
+ v(p1t) v(p1t_b) v(p2t) v(p2t_b) v(p1d) v(p1d_b) v(p2d) v(p2d_b)
+ v(s1in) v(s1in_b) v(s1tp) v(s1tp_b) v(s1tn) v(s1tn_b) v(dy) v(dy_b) v(dn) v(dn_b)

.control
tran 1n 5859.375n

meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let period = 976.5625e-9
let failures = 0

* delayed falling edges, second cycle
* A measure that finds no edge keeps the -1 set here, and the run fails below.
let p1_fall = -1
let p1t_fall = -1
let p1d_fall = -1
let p2_fall = -1
let p2t_fall = -1
let p2d_fall = -1
meas tran p1_fall when v(p1)=$&half fall=2 > /dev/null
meas tran p1t_fall when v(p1t)=$&half fall=2 > /dev/null
meas tran p1d_fall when v(p1d)=$&half fall=2 > /dev/null
meas tran p2_fall when v(p2)=$&half fall=2 > /dev/null
meas tran p2t_fall when v(p2t)=$&half fall=2 > /dev/null
meas tran p2d_fall when v(p2d)=$&half fall=2 > /dev/null
if p1_fall < 0 | p1t_fall < 0 | p1d_fall < 0 | p2_fall < 0 | p2t_fall < 0 | p2d_fall < 0
  echo "Error: a phase, top-plate or delayed edge is missing in the second cycle"
  let failures = failures + 1
end
let p1_delay = (p1d_fall - p1_fall)/1n
let p1_margin = (p1d_fall - p1t_fall)/1n
let p2_delay = (p2d_fall - p2_fall)/1n
let p2_margin = (p2d_fall - p2t_fall)/1n
let margin = p1_margin
if p2_margin < margin
  let margin = p2_margin
end
echo "p1t to p1d falling: $&p1_margin ns, p2t to p2d falling: $&p2_margin ns"
echo "fall_delay_ns = $&p1_delay"
echo "p2_fall_delay_ns = $&p2_delay"
echo "margin_ns = $&margin"
if p1_delay < 3 | p1_delay > 6 | p2_delay < 3 | p2_delay > 6
  echo "Error: a delayed fall is outside 3 to 6 ns"
  let failures = failures + 1
end
if margin <= 0
  echo "Error: a bottom-plate phase falls before its top-plate phase"
  let failures = failures + 1
end

* clkc must rise after p2t falls
let clkc_rise = -1
meas tran clkc_rise when v(clkc)=$&half rise=2 > /dev/null
let clkc_lag = (clkc_rise - p2t_fall)/1n
echo "p2t falling to clkc rising: $&clkc_lag ns"
if clkc_rise < 0 | clkc_lag <= 0
  echo "Error: clkc does not rise after p2t falls"
  let failures = failures + 1
end

* edges and complement skew
* Each pair is measured in a cycle where it is active, 10% to 90% for the
* edges and at vdd/2 for the skew. The p2 side is looked for from 100 ns into
* the cycle, because with a short gap p2 of the cycle before falls at its start.
compose edge_cycle values 1 1 1 1 1 2 3 2 1
compose edge_offset values 0 0 100e-9 100e-9 0 0 0 0 0
let edge = 0
let skew = 0
let n = 0
foreach sig p1t p1d p2t p2d s1in s1tp s1tn dy dn
  let cycle = edge_cycle[n]
  let start = cycle*period + edge_offset[n]
  let true_rise = -1
  let true_fall = -1
  let comp_rise = -1
  let comp_fall = -1
  let rise_time = -1
  let fall_time = -1
  let comp_rise_time = -1
  let comp_fall_time = -1
  meas tran true_rise when v($sig)=$&half rise=1 td=$&start > /dev/null
  meas tran true_fall when v($sig)=$&half fall=1 td=$&start > /dev/null
  meas tran comp_fall when v({$sig}_b)=$&half fall=1 td=$&start > /dev/null
  meas tran comp_rise when v({$sig}_b)=$&half rise=1 td=$&start > /dev/null
  meas tran rise_time trig v($sig) val=$&low rise=1 td=$&start targ v($sig) val=$&high rise=1 td=$&start > /dev/null
  meas tran fall_time trig v($sig) val=$&high fall=1 td=$&start targ v($sig) val=$&low fall=1 td=$&start > /dev/null
  meas tran comp_rise_time trig v({$sig}_b) val=$&low rise=1 td=$&start targ v({$sig}_b) val=$&high rise=1 td=$&start > /dev/null
  meas tran comp_fall_time trig v({$sig}_b) val=$&high fall=1 td=$&start targ v({$sig}_b) val=$&low fall=1 td=$&start > /dev/null
  if true_rise < 0 | true_fall < 0 | comp_rise < 0 | comp_fall < 0 | rise_time < 0 | fall_time < 0 | comp_rise_time < 0 | comp_fall_time < 0
    echo "Error: an edge of $sig or {$sig}_b is missing in cycle $&cycle"
    let failures = failures + 1
  end
  foreach time rise_time fall_time comp_rise_time comp_fall_time
    let next = $time/1n
    if next > edge
      let edge = next
    end
  end
  let rise_ns = rise_time/1n
  let fall_ns = fall_time/1n
  let comp_rise_ns = comp_rise_time/1n
  let comp_fall_ns = comp_fall_time/1n
  let on_skew = (comp_fall - true_rise)/1n
  let off_skew = (comp_rise - true_fall)/1n
  echo "$sig rise and fall $&rise_ns, $&fall_ns ns, {$sig}_b $&comp_rise_ns, $&comp_fall_ns ns, complement lags by $&on_skew, $&off_skew ns"
  if abs(true_rise - comp_fall)/1n > skew
    let skew = abs(true_rise - comp_fall)/1n
  end
  if abs(true_fall - comp_rise)/1n > skew
    let skew = abs(true_fall - comp_rise)/1n
  end
  let n = n + 1
end
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"

* expected levels in the middle of p1, cycle by cycle
compose test_level values 0 0 1 1 1 1
compose tdata_level values 0 1 1 0 1 0
compose y_level values 1 0 1 0 0 1
let one = unitvec(6)
let none = 0*one
let p1_p1t = one
let p1_p1d = one
let p1_p2t = none
let p1_p2d = none
let p1_s1in = one - test_level
let p1_s1tp = test_level*tdata_level
let p1_s1tn = test_level*(one - tdata_level)
let p1_dy = y_level
let p1_dn = one - y_level

* and in the middle of p2
let p2_p1t = none
let p2_p1d = none
let p2_p2t = one
let p2_p2d = one
let p2_s1in = none
let p2_s1tp = none
let p2_s1tn = none
let p2_dy = none
let p2_dn = none

* every control and its complement within 10% of the right rail
let errors = 0
let k = 0
while k < 6
  let t_p1 = k*period + 240e-9
  let t_p2 = k*period + 730e-9
  foreach sig p1t p1d p2t p2d s1in s1tp s1tn dy dn
    let want = p1_{$sig}[k]
    meas tran level find v($sig) at=$&t_p1 > /dev/null
    if abs(level - want*supply) > 0.1*supply
      echo "wrong $sig in p1 of cycle $&k"
      let errors = errors + 1
    end
    meas tran level find v({$sig}_b) at=$&t_p1 > /dev/null
    if abs(level - (1 - want)*supply) > 0.1*supply
      echo "wrong {$sig}_b in p1 of cycle $&k"
      let errors = errors + 1
    end
    let want = p2_{$sig}[k]
    meas tran level find v($sig) at=$&t_p2 > /dev/null
    if abs(level - want*supply) > 0.1*supply
      echo "wrong $sig in p2 of cycle $&k"
      let errors = errors + 1
    end
    meas tran level find v({$sig}_b) at=$&t_p2 > /dev/null
    if abs(level - (1 - want)*supply) > 0.1*supply
      echo "wrong {$sig}_b in p2 of cycle $&k"
      let errors = errors + 1
    end
  end
  meas tran level find v(clkc) at=$&t_p1 > /dev/null
  if level < 0.9*supply
    echo "clkc low in p1 of cycle $&k"
    let errors = errors + 1
  end
  meas tran level find v(clkc) at=$&t_p2 > /dev/null
  if level > 0.1*supply
    echo "clkc high in p2 of cycle $&k"
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decode_errors = $&errors"
if errors > 0
  echo "Error: $&errors controls at the wrong level"
  let failures = failures + 1
end

* how far the most active control of each side is past mid-supply
let p1_active = v(p1t) - half
foreach sig p1d s1in s1tp s1tn dy dn
  let next = v($sig) - half
  let p1_active = (p1_active + next + abs(p1_active - next))/2
end
foreach sig p1t p1d s1in s1tp s1tn dy dn
  let next = half - v({$sig}_b)
  let p1_active = (p1_active + next + abs(p1_active - next))/2
end
let p2_active = v(p2t) - half
foreach sig p2d
  let next = v($sig) - half
  let p2_active = (p2_active + next + abs(p2_active - next))/2
end
foreach sig p2t p2d
  let next = half - v({$sig}_b)
  let p2_active = (p2_active + next + abs(p2_active - next))/2
end

* smallest gap over the six p1 to p2 and five p2 to p1 hand-overs
* A hand-over without its edges leaves -1 and counts as an overlap.
let gap = 1000
let k = 1
while k < 7
  let p1_end = -1
  let p2_start = -1
  meas tran p1_end when p1_active=0 fall=$&k > /dev/null
  meas tran p2_start when p2_active=0 rise=$&k > /dev/null
  let next = (p2_start - p1_end)/1n
  if p1_end < 0 | p2_start < 0
    let next = -1
  end
  if next < gap
    let gap = next
  end
  if k < 6
    let k_next = k + 1
    let p2_end = -1
    let p1_start = -1
    meas tran p2_end when p2_active=0 fall=$&k > /dev/null
    meas tran p1_start when p1_active=0 rise=$&k_next > /dev/null
    let next = (p1_start - p2_end)/1n
    if p2_end < 0 | p1_start < 0
      let next = -1
    end
    if next < gap
      let gap = next
    end
  end
  let k = k + 1
end
echo "gap_ns = $&gap"
if gap <= 0
  echo "Error: p1 and p2 controls overlap, or a hand-over is missing"
  let failures = failures + 1
end

* five whole periods after the first
meas tran idd_avg avg i(vdd) from=976.5625n to=5859.375n > /dev/null
let idd = -idd_avg/1u
echo "idd_ua = $&idd"
echo "checks failed: $&failures"
.endc

.end
