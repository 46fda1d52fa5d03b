model_pair_charge: the preamp pair's gate charge on each top plate while tracking, against the plate's level

* While tracking, the preamp's tail bypasses the pair and its source floats, so each gate's
* charge follows its own plate's level against a channel held near the cascodes' sources.
* The converter samples in that state and decides with the pair on and near balance, the
* state that model_dac reads. What the plate keeps is the difference of the two charges.
* We sweep the plates slowly in each state and integrate the current that each plate's
* source delivers: first tracking with the plates on either side of 0.45 V (p rising, n falling),
* as the input puts them, then on with both plates together, as balance puts them. The
* difference of the two charges at a level is the tracking state's charge, less a constant.
* At tt a ramp twice as slow, or a 0.5 ns step, moves no level's figure by more than 0.02 fC.

.param tsettle = 200n
.param tramp = 1u
.param ton = {2*tsettle + tramp}
.csparam tsettle = {tsettle}
.csparam tramp = {tramp}
.csparam ton = {ton}

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ibuf and iboost returned through diodes as in the buffer
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* plate levels, each through about 200 ohm
vgp gp 0 pwl(0 0 {tsettle} 0 {tsettle+tramp} 0.9 {ton-1n} 0.9 {ton} 0 {ton+tsettle} 0
+ {ton+tsettle+tramp} 0.9)
vgn gn 0 pwl(0 0.9 {tsettle} 0.9 {tsettle+tramp} 0 {ton+tsettle} 0 {ton+tsettle+tramp} 0.9)
xrgp gp top_p 0 rppd w=2u l=1.5u
xrgn gn top_n 0 rppd w=2u l=1.5u

* preamp tracking until ton, then on; latch in reset
ven sen 0 pwl(0 0 {ton-1n} 0 {ton} {vdda})
xren sen en 0 rppd w=1u l=4u
xpre top_p top_n pre_p pre_n en ipre vdda 0 preamp
vclk sclk 0 0
xrclk sclk clk 0 rppd w=1u l=4u
xlat pre_p pre_n clk outp outn vdd 0 latch

.nodeset v(xpre.ts)=1.72

.control
save top_p top_n en pre_p pre_n i(vgp) i(vgn)
let t_stop = ton + tsettle + tramp + 10n
tran 2n $&t_stop
let charge_p = integ(-i(vgp))
let charge_n = integ(-i(vgn))

* the two states
let t_tracking = tsettle + tramp/2
let t_on = ton + tsettle + tramp/2
meas tran enable_tracking find v(en) at=$&t_tracking
meas tran enable_on find v(en) at=$&t_on
let unbalance = v(pre_p) - v(pre_n)
meas tran unbalance_on find unbalance at=$&t_on
if enable_tracking > 0.1 | enable_on < 2.5 | abs(unbalance_on) > 0.01
  echo "error: not the tracking and converting states: enable $&enable_tracking and $&enable_on V, outputs $&unbalance_on V apart while on"
end

* each level as p rises and n falls while tracking, and as both rise while on
meas tran start_p find charge_p at=$&tsettle
meas tran start_n find charge_n at=$&tsettle
let t_start_on = ton + tsettle
meas tran start_on_p find charge_p at=$&t_start_on
meas tran start_on_n find charge_n at=$&t_start_on
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  let t_p = tsettle + $level/0.9*tramp
  let t_n = tsettle + (0.9 - $level)/0.9*tramp
  let t_both = ton + tsettle + $level/0.9*tramp
  meas tran tracking_p find charge_p at=$&t_p
  meas tran tracking_n find charge_n at=$&t_n
  meas tran on_p find charge_p at=$&t_both
  meas tran on_n find charge_n at=$&t_both
  meas tran plate_p find v(top_p) at=$&t_p
  meas tran plate_n find v(top_n) at=$&t_n
  let level_p = plate_p
  let level_n = plate_n
  let pair_charge_p_fc = 1e15*((tracking_p - start_p) - (on_p - start_on_p))
  let pair_charge_n_fc = 1e15*((tracking_n - start_n) - (on_n - start_on_n))
  print level_p pair_charge_p_fc level_n pair_charge_n_fc
end
.endc
.end
