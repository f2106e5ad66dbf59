bias_startup: kaoda_bias start-up from a supply ramp

* supply ramp through the grid resistance
vsupply supply 0 PWL(0 0 {ramp} {vdd})
rsupply supply vdd 5
cw_vdd vdd 0 100f

xdut ib1 ib2 vcmi ready vdd 0 kaoda_bias

* OTA bias inputs
vsense1 ib1 load1 0
xload1 load1 load1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload1 ib1 0 50f
vsense2 ib2 load2 0
xload2 load2 load2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload2 ib2 0 50f

* synchronizer input
cready ready 0 5f

* margin probe
* Once the start-up has been judged, a sink current ramps up at det until det
* falls to vdd/2, which lies above the detector inverter's threshold.
.param tend={ramp + 40u}
iprobe xdut.det 0 PWL(0 0 {tend} 0 {tend + 100u} 0.5u)

.csparam ramp={ramp}
.csparam tend={tend}
.save i(vsense1) v(ready) v(vdd) v(vcmi) v(xdut.det)

.control
let tstop = tend + 100u
let tmax = tend / 2000
tran $&tmax $&tstop 0 $&tmax

* A transient that stopped early leaves no figure.
if time[length(time) - 1] < tstop * 0.999
  echo "bias_startup: the transient stopped before its end"
  quit
end

* start-up window
let n = 0
while time[n] < tend
  let n = n + 1
end
let ib = i(vsense1)
let rd = v(ready)
let vd = v(vdd)
let det = v(xdut.det)
let final = ib[n - 1]
let final_ua = final * 1e6
let vcmi_end = v(vcmi)[n - 1]
let healthy = 1
echo "ib1 at the end: $&final_ua uA"
echo "vcmi at the end: $&vcmi_end V"

* drift over the last 10 us
let drift = 0
let k = n - 1
while time[k] > tend - 10u
  if abs(ib[k] - final) > drift
    let drift = abs(ib[k] - final)
  end
  let k = k - 1
end
if drift > 0.005 * abs(final)
  echo "ib1 still moves by more than 0.5% in the last 10 us, so it has not settled"
  let healthy = 0
end

* A core held off, or one creeping up on leakage, ends far from 10 uA and gets no figure.
if final < 5u
  echo "ib1 ends below 5 uA, so the core is not running"
  let healthy = 0
end
if final > 20u
  echo "ib1 ends above 20 uA"
  let healthy = 0
end
if vcmi_end < 0.25
  echo "vcmi ends below 0.25 V"
  let healthy = 0
end
if vcmi_end > 0.40
  echo "vcmi ends above 0.40 V"
  let healthy = 0
end

* last sample outside 2%
let tsettle = 0
let k = n - 1
while k >= 0
  if abs(ib[k] - final) > 0.02 * abs(final)
    let tsettle = time[k]
    break
  end
  let k = k - 1
end

* last sample with ready low, and ib1 there against its final value
let tready = 0
let ready_ib_pct = 0
if rd[n - 1] < 0.5 * vd[n - 1]
  echo "ready never rises"
  let healthy = 0
else
  let k = n - 1
  while k >= 0
    if rd[k] < 0.5 * vd[k]
      let tready = time[k]
      let ready_ib_pct = ib[k] / final * 100
      break
    end
    let k = k - 1
  end
end

* Ready is judged only above 0.6 V of supply, where the gates have a defined level.
let early = 0
let k = 0
while k < n
  if vd[k] > 0.6
    if rd[k] > 0.5 * vd[k]
      if abs(ib[k] - final) > 0.2 * abs(final)
        let early = early + 1
      end
    end
  end
  let k = k + 1
end
if early > 0
  echo "ready is high while ib1 is more than 20% from its final value"
  let healthy = 0
end

* det at the end of the window, and the probe current that pulls it to vdd/2
let det_v = det[n - 1]
let probe_flip = 0
let flipped = 0
let k = n
if det_v < 0.5 * vd[n - 1]
  echo "det ends below vdd/2, so there is no margin"
  let flipped = 1
  let k = length(time)
end
while k < length(time)
  if det[k] < 0.5 * vd[k]
    let fraction = (det[k - 1] - 0.5 * vd[k - 1]) / (det[k - 1] - det[k] + 0.5 * (vd[k] - vd[k - 1]))
    let flip_time = time[k - 1] + fraction * (time[k] - time[k - 1])
    let probe_flip = (flip_time - tend) / 100u * 0.5u
    let flipped = 1
    break
  end
  let k = k + 1
end
echo "det at the end: $&det_v V"
if flipped = 0
  echo "det did not fall to vdd/2 under a 0.5 uA probe"
  let healthy = 0
end

* A core that settles before the ramp ends counts as zero.
if healthy
  let settle_us = (tsettle - ramp) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  let ready_us = (tready - ramp) * 1e6
  echo "settle_us = $&settle_us"
  echo "ready_us = $&ready_us"
  echo "ready_ib_pct = $&ready_ib_pct"

* The copy at det is 2 of the 10 units of ib1.
  let margin_pct = probe_flip / (0.2 * final) * 100
  echo "det_v = $&det_v"
  echo "margin_pct = $&margin_pct"
end
rusage time
.endc
.end
