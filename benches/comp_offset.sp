comp_offset: preamp and latch, input offset by bisection at two common modes

* supplies and bias
vsa sa 0 {vdda}
xrsa sa vdda 0 rsil w=2u l=3u
vsd sd 0 {vdd}
xrsd sd vdd 0 rsil w=2u l=3u
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* DAC stand-ins, one lumped 4.5 pF a side held at the input through 0.5 kohm
vip sip 0 0.45
vin sin 0 0.45
xrip sip top_p 0 rppd w=1u l=2u
xrin sin top_n 0 rppd w=1u l=2u
xcp top_p 0 cap_cmim w=55u l=55u
xcn top_n 0 cap_cmim w=55u l=55u

* preamp on throughout, one strobe every 30 ns
ven sen 0 {vdda}
xren sen en 0 rppd w=1u l=4u
vclk sclk 0 pulse(0 {vdd} 20n 0.1n 0.1n 9.9n 30n)
xrclk sclk clk 0 rppd w=1u l=4u

xpre top_p top_n pre_p pre_n en ipre vdda 0 preamp
xlat pre_p pre_n clk outp outn vdd 0 latch

* Bisection in one transient. The run stops after each decision, while the clock is still
* high, because the latch holds its decision only until it resets. The inputs are then
* moved to the next midpoint and the run resumes. Each input settles 20.5 ns before its strobe.
* A strobe within microvolts of the trip point may not resolve in time. We take its sign
* anyway and fail the run only if more than two strobes are undecided.
.control
option noinit
save outp outn
let range = 16m
let steps = 10
let period = 30n
let cycles = 2*steps
let k = 1
while k <= cycles
  let stop_time = k*period - 0.5n
  stop when time = $&stop_time
  let k = k + 1
end
let undecided = 0
let edge = 0
let last = 0
let cm = 0.45
let lo = -range
let hi = range
let mid = 0
let k = 0
let tstop = cycles*period + 1n
tran 0.2n $&tstop
while k < cycles
  let last = length(time) - 1
  let decision = outp[last] - outn[last]
  if abs(decision) < 0.5
    let undecided = undecided + 1
  end
  if decision > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
  if k = steps
    let offset_low = (lo + hi)/2
    if abs(offset_low) > range - 0.1m
      let edge = edge + 1
    end
    let cm = 0.9
    let lo = -range
    let hi = range
  end
  if k = cycles
    let offset_high = (lo + hi)/2
    if abs(offset_high) > range - 0.1m
      let edge = edge + 1
    end
  else
    let mid = (lo + hi)/2
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    resume
  end
end
if undecided <= 2 & edge = 0
  let offset_mv = offset_low*1e3
  let offset_end_mv = offset_high*1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_end_mv = $&offset_end_mv"
else
  echo "error: $&undecided undecided strobes, $&edge searches at the edge of the range"
end
.endc
.end
