model_dac: per-bit weights and top-plate capacitance of both arrays as the top level wires them
.include $ROOT/top/ampsar.sp
.include $ROOT/benches/sources.sp

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ibuf and iboost returned through diodes as in the buffer
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* reference from the bench, the AC drive for the weights
vvref vref_src 0 dc 0.9 ac 0
xrvref vref_src vref 0 rsil w=10u l=2u

* both sides, each bit's driver input set by the run, through about 2 kohm of rppd
vdp8 sdp8 0 0
xrdp8 sdp8 dp8 0 rppd w=0.5u l=4u
vdp7 sdp7 0 0
xrdp7 sdp7 dp7 0 rppd w=0.5u l=4u
vdp6 sdp6 0 0
xrdp6 sdp6 dp6 0 rppd w=0.5u l=4u
vdp5 sdp5 0 0
xrdp5 sdp5 dp5 0 rppd w=0.5u l=4u
vdp4 sdp4 0 0
xrdp4 sdp4 dp4 0 rppd w=0.5u l=4u
vdp3 sdp3 0 0
xrdp3 sdp3 dp3 0 rppd w=0.5u l=4u
vdp2 sdp2 0 0
xrdp2 sdp2 dp2 0 rppd w=0.5u l=4u
vdp1 sdp1 0 0
xrdp1 sdp1 dp1 0 rppd w=0.5u l=4u
vdp0 sdp0 0 0
xrdp0 sdp0 dp0 0 rppd w=0.5u l=4u
vdn8 sdn8 0 0
xrdn8 sdn8 dn8 0 rppd w=0.5u l=4u
vdn7 sdn7 0 0
xrdn7 sdn7 dn7 0 rppd w=0.5u l=4u
vdn6 sdn6 0 0
xrdn6 sdn6 dn6 0 rppd w=0.5u l=4u
vdn5 sdn5 0 0
xrdn5 sdn5 dn5 0 rppd w=0.5u l=4u
vdn4 sdn4 0 0
xrdn4 sdn4 dn4 0 rppd w=0.5u l=4u
vdn3 sdn3 0 0
xrdn3 sdn3 dn3 0 rppd w=0.5u l=4u
vdn2 sdn2 0 0
xrdn2 sdn2 dn2 0 rppd w=0.5u l=4u
vdn1 sdn1 0 0
xrdn1 sdn1 dn1 0 rppd w=0.5u l=4u
vdn0 sdn0 0 0
xrdn0 sdn0 dn0 0 rppd w=0.5u l=4u
xsidep top_p dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd vdda 0 dac_side
xsiden top_n dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd vdda 0 dac_side

* Switches open, preamp on and latch in reset, as while converting. The bench holds the
* switches' gates itself: the level shifter has two states, and the transient fallback of
* ngspice's operating point once left it in the wrong one, with the switches closed.
von son 0 0
xron son on 0 rppd w=0.5u l=4u
vonb sonb 0 {vdda}
xronb sonb onb 0 rppd w=0.5u l=4u
vinp sinp 0 0.45
xrinp sinp inp input_source
vinn sinn 0 0.45
xrinn sinn inn input_source
xswp inp top_p on onb vdda 0 sample_switch
xswn inn top_n on onb vdda 0 sample_switch
xpre top_p top_n pre_p pre_n onb ipre vdda 0 preamp
vclk sclk 0 0
xrclk sclk clk 0 rppd w=1u l=4u
xlat pre_p pre_n clk outp outn vdd 0 latch

* Each top plate floats while converting, so its level is set here through 1 kH, a short at
* DC and 6 Gohm at 1 MHz, which moves the readings by 5 ppm. A resistor would leave the plate's
* level to whatever path found the operating point: the transient fallback stops long before
* a large resistor has charged 5 pF. The AC currents read each plate's capacitance.
vtopp levp 0 0.45
vtopn levn 0 0.45
ltopp levp top_p 1k
ltopn levn top_n 1k
iacp 0 top_p dc 0 ac 0
iacn 0 top_n dc 0 ac 0

* Plain Newton and gmin stepping miss the operating point here, as in switch_track, so the
* runs go straight to source stepping with a 1 Tohm shunt on every node.
.option rshunt=1e12 gminsteps=0

* Newton's start for the preamp's tail
.nodeset v(xpre.ts)=1.72

.control
save top_p top_n on onb pre_p pre_n
* Each analysis makes a new plot, so figures are kept in variables between them.
let vdd_value = @vdd[dc]
set high = "$&vdd_value"

* the converting state: switches open and the preamp on and balanced
op
let switch_gate = v(on)
let preamp_enable = @vdda[dc] - v(onb)
let preamp_balance = abs(v(pre_p) - v(pre_n))
if switch_gate > 0.1 | preamp_enable > 0.1 | preamp_balance > 0.01
  echo "error: not the converting state at the operating point: switch gate $&switch_gate V, preamp enable $&preamp_enable V below vdda, outputs $&preamp_balance V apart"
end

* capacitance of each top plate at three levels, both plates together
foreach level 0.05 0.45 0.85
  alter vtopp dc = $level
  alter vtopn dc = $level
  alter iacp acmag = 1
  ac lin 1 1meg 1meg
  let c_p = -1/(2*pi*1e6*imag(v(top_p)))
  set c_p = "$&c_p"
  alter iacp acmag = 0
  alter iacn acmag = 1
  ac lin 1 1meg 1meg
  let c_n = -1/(2*pi*1e6*imag(v(top_n)))
  alter iacn acmag = 0
  echo "top plates at $level V"
  echo "c_p = $c_p"
  echo "c_n = $&c_n"

  * An operating point with a switch closed reads the input's source here, tenths of a
  * microfarad, not the plate's 5 to 6 pF.
  let c_ratio = $c_p/5.5e-12
  if c_ratio < 0.6 | c_ratio > 1.5 | c_n < 3.3e-12 | c_n > 8.25e-12
    echo "error: a top plate reads $c_p and $&c_n F at $level V, not its array's 5 to 6 pF"
  end
end

* each bit's weight at the mid level: its driver input high, the reference driven
alter vtopp dc = 0.45
alter vtopn dc = 0.45
alter vvref acmag = 1
foreach side p n
  foreach bit 8 7 6 5 4 3 2 1 0
    alter vd$side$bit dc = $high
    ac lin 1 1meg 1meg
    let weight = real(v(top_$side))
    echo "weight_$side$bit = $&weight"
    alter vd$side$bit dc = 0

    * A closed switch at this bit's operating point would read near zero. The band is wide
    * enough for two crossed bit lines, which the model must see.
    let share = weight*512/2^$bit
    if share < 0.2 | share > 2.5
      echo "error: bit $bit of side $side moves its plate by $&share of its binary share"
    end
  end
end
.endc
.end
