model_pair_charge: the preamp pair's gate charge on each top plate while tracking, against the plate's level

* While tracking, the preamp's tail bypasses the pair and its source floats, so each gate's
* charge follows its own plate's level against a channel held near the cascodes' sources.
* The converter samples in that state and decides with the pair on and near balance. The
* model moves each plate by the capacitance that model_dac reads in that state, one plate
* driven at a time with both at the same level, so the charge it credits the pair with at a
* level is that capacitance integrated up to the level. What the plate holds beyond this
* comes in as the tail turns on.
*
* We sweep the plates slowly while tracking, p rising and n falling on either side of
* 0.45 V as the input puts them, and integrate the current that each plate's source
* delivers. Then, with the pair on, an AC run at each level reads one plate's capacitance
* with both plates there, as model_dac does, and we integrate it over the levels. The
* difference is the tracking state's charge, less a constant. Sweeping both plates together
* with the pair on reads a much smaller capacitance above 0.45 V, since the pair's source
* follows them. Taken against that sweep, the term also carried the coupling between the
* two gates through the pair's source, which is the same on both plates at the balanced
* decisions, and it moved the model's codes 2 LSB outward at -0.8 and 0.75 V (ss_hot).
* At tt a ramp twice as slow, or a 0.5 ns step, moves no level's tracking charge by more
* than 0.02 fC.

.param tsettle = 200n
.param tramp = 1u
.csparam tsettle = {tsettle}
.csparam tramp = {tramp}

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ibuf and iboost returned through diodes as in the buffer
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* plate levels, each through about 200 ohm, swept in the transient and set for each AC run
vgp gp 0 dc 0 ac 0 pwl(0 0 {tsettle} 0 {tsettle+tramp} 0.9)
vgn gn 0 dc 0 ac 0 pwl(0 0.9 {tsettle} 0.9 {tsettle+tramp} 0)
xrgp gp top_p 0 rppd w=2u l=1.5u
xrgn gn top_n 0 rppd w=2u l=1.5u

* preamp tracking in the transient, on for the AC runs; latch in reset
ven sen 0 dc 0
xren sen en 0 rppd w=1u l=4u
xpre top_p top_n pre_p pre_n en ipre vdda 0 preamp
vclk sclk 0 0
xrclk sclk clk 0 rppd w=1u l=4u
xlat pre_p pre_n clk outp outn vdd 0 latch

.nodeset v(xpre.ts)=1.72

.control
save top_p top_n en pre_p pre_n xpre.cs i(vgp) i(vgn)
let t_stop = tsettle + tramp + 10n
tran 2n $&t_stop
set tracking = $curplot
let charge_p = integ(-i(vgp))
let charge_n = integ(-i(vgn))
let t_middle = tsettle + tramp/2
meas tran enable_tracking find v(en) at=$&t_middle
if enable_tracking > 0.1
  echo "error: the preamp is not tracking during the sweep, enable at $&enable_tracking V"
end
meas tran start_p find charge_p at=$&tsettle
meas tran start_n find charge_n at=$&tsettle
set start_p = "$&start_p"
set start_n = "$&start_n"

* the converting state at mid level
let enable = @vdda[dc]
alter ven dc = $&enable
alter vgp dc = 0.45
alter vgn dc = 0.45
op
let unbalance = v(pre_p) - v(pre_n)
let pair_source = v(xpre.cs) - v(top_p)
if abs(unbalance) > 0.01 | pair_source < 0.5
  echo "error: the pair is not on and balanced: outputs $&unbalance V apart, source $&pair_source V above the gates"
end

set previous = 0
set held_p = 0
set held_n = 0
set credited_p = 0
set credited_n = 0
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  * what each plate took on while tracking, p rising and n falling through this level
  setplot $tracking
  let t_p = tsettle + $level/0.9*tramp
  let t_n = tsettle + (0.9 - $level)/0.9*tramp
  meas tran tracking_p find charge_p at=$&t_p
  meas tran tracking_n find charge_n at=$&t_n
  meas tran plate_p find v(top_p) at=$&t_p
  meas tran plate_n find v(top_n) at=$&t_n
  set level_p = "$&plate_p"
  set level_n = "$&plate_n"
  let tracked_p = tracking_p - $start_p
  let tracked_n = tracking_n - $start_n
  set tracked_p = "$&tracked_p"
  set tracked_n = "$&tracked_n"

  * each plate's capacitance with the pair on, both plates at this level
  alter vgp dc = $level
  alter vgn dc = $level
  alter vgp acmag = 1
  ac lin 1 1meg 1meg
  let capacitance = imag(-i(vgp))/(2*pi*1e6)
  set c_p = "$&capacitance"
  alter vgp acmag = 0
  alter vgn acmag = 1
  ac lin 1 1meg 1meg
  let capacitance = imag(-i(vgn))/(2*pi*1e6)
  set c_n = "$&capacitance"
  alter vgn acmag = 0
  if $c_p < 10f | $c_p > 200f | $c_n < 10f | $c_n > 200f
    echo "error: a plate reads $c_p and $c_n F at $level V, not a pair's gate"
  end

  * trapezoids up from 0 V
  let rise = $level - $previous
  let credited_p = $credited_p + ($held_p + $c_p)/2*rise
  let credited_n = $credited_n + ($held_n + $c_n)/2*rise
  set credited_p = "$&credited_p"
  set credited_n = "$&credited_n"
  set held_p = $c_p
  set held_n = $c_n
  set previous = $level

  let level_p = $level_p
  let level_n = $level_n
  let pair_charge_p_fc = 1e15*($tracked_p - credited_p)
  let pair_charge_n_fc = 1e15*($tracked_n - credited_n)
  print level_p pair_charge_p_fc level_n pair_charge_n_fc
end
.endc
.end
