clkgen_startup: the delay bias of kaoda_clkgen starting from a supply ramp

* supply ramp through the grid resistance
vsupply supply 0 PWL(0 0 {ramp} {vdd})
rsupply supply vdd 5
cw_vdd vdd 0 100f

* p1 held on, so the p1 ramp sink draws its copy of the core current
* through the reset device, and the supply current follows the core
xdut vdd 0 0 0 0 p1t p1t_b p2t p2t_b p1d p1d_b p2d p2d_b
+ s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b clkc vdd 0 kaoda_clkgen
cp1t p1t 0 150f
cp1t_b p1t_b 0 150f
cp1d p1d 0 150f
cp1d_b p1d_b 0 150f
cclkc clkc 0 20f

.csparam ramp={ramp}
.save i(vsupply) v(vdd)

.control
let tstop = ramp + 40u
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax

let idd = -i(vsupply)
let n = length(time)
let final = idd[n - 1]
let final_ua = final * 1e6
let healthy = 1
echo "supply current at the end: $&final_ua uA"

* drift over the last 10 us
let drift = 0
let k = n - 1
while time[k] > tstop - 10u
  if abs(idd[k] - final) > drift
    let drift = abs(idd[k] - final)
  end
  let k = k - 1
end
if drift > 0.005 * abs(final)
  echo "the supply current still moves by more than 0.5% in the last 10 us"
  let healthy = 0
end

* A core left in its zero-current state draws well under a microampere.
if final < 5u
  echo "the supply current ends below 5 uA, so the delay bias is not running"
  let healthy = 0
end
if final > 40u
  echo "the supply current ends above 40 uA"
  let healthy = 0
end

* last sample outside 2%
let tsettle = 0
let k = n - 1
while k >= 0
  if abs(idd[k] - final) > 0.02 * abs(final)
    let tsettle = time[k]
    break
  end
  let k = k - 1
end

* A core that settles before the ramp ends counts as zero.
if healthy
  let settle_us = (tsettle - ramp) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
  echo "idd_ua = $&final_ua"
end
.endc
.end
