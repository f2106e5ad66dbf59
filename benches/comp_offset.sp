comp_offset: kaoda_comp input offset from a binary search over single decisions

.param period=976.5625n
.param vcm={vdd/2}
.param vdiff=0

* supply and clock
vdd vdd 0 {vdd}
vclk clk_source 0 PULSE(0 {vddd} 20n 2n 2n 497n {period})
rclk clk_source clk 50

* int2 outputs, vdiff apart around vcm
vinp inp_source 0 {vcm + vdiff/2}
vinn inn_source 0 {vcm - vdiff/2}
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn clk y yb vdd 0 kaoda_comp

* clkgen input and calibration logic
cy y 0 20f
cyb yb 0 20f

.csparam supply={vdd}
.save v(y) v(yb)

.control
* Each trial is a fresh start, so every decision comes from the same precharged state.
let low = -40m
let high = 40m
let ok = 1

alterparam vdiff = $&low
reset
tran 10p 35n
if time[length(time) - 1] < 34.9n
  echo "comp_offset: a transient stopped before its end"
  quit
end
let last = length(time) - 1
let decision = v(y)[last] gt v(yb)[last]
if decision
  echo "comp_offset: y is high at -40 mV, so the offset is outside the search"
  let ok = 0
end
destroy all

alterparam vdiff = $&high
reset
tran 10p 35n
if time[length(time) - 1] < 34.9n
  echo "comp_offset: a transient stopped before its end"
  quit
end
let last = length(time) - 1
let decision = v(y)[last] gt v(yb)[last]
if decision = 0
  echo "comp_offset: y is low at +40 mV, so the offset is outside the search"
  let ok = 0
end
destroy all

* 12 halvings of 80 mV leave a 20 uV bracket
if ok
  repeat 12
    let middle = (low + high) / 2
    alterparam vdiff = $&middle
    reset
    tran 10p 35n
    if time[length(time) - 1] < 34.9n
      echo "comp_offset: a transient stopped before its end"
      quit
    end
    let last = length(time) - 1
    if abs(v(y)[last] - v(yb)[last]) < 0.5 * supply
      echo "comp_offset: y and yb are not at opposite rails 13 ns after clk rises"
      quit
    end
    let decision = v(y)[last] gt v(yb)[last]
    if decision
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let offset_mv = (low + high) / 2 * 1000
  echo "offset_mv = $&offset_mv"
end
.endc

.end
