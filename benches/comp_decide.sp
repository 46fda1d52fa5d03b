comp_decide: the decision after the MSB step, with the logic moving the MSB and the lower bits held
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp

.param tclk = {1/24e6}
.param vd = 0
.param tslot = {4*tclk}

* supplies through about 2 ohm of rsil
Vvdda vdda_src 0 {vdda}
XRvdda vdda_src vdda 0 rsil w=10u l=2u
Vvdd vdd_src 0 {vdd}
XRvdd vdd_src vdd 0 rsil w=10u l=2u

* reference through the datasheet's largest source impedance
Vref ref_src 0 0.9
XRref ref_src vref_in ref_source

* inputs through about 200 ohm of rppd
Vinp inp_src 0 dc {0.45+vd/2}
Vinn inn_src 0 dc {0.45-vd/2}
XRinp inp_src vinp input_source
XRinn inn_src vinn input_source

* bias, reference buffer and its decoupling
XBIAS ibuf iboost ipre vdda 0 bias_gen
XIN vref_in 0 ref_input
XBUF vref_in vref ibuf iboost vdda 0 ref_buffer
XDEC vref 0 ref_decap

* sampling switches and arrays
* Only the MSB drivers take the logic's outputs. The lower bits' inputs are held at
* ground, so their bottom plates stay at ground and the top plates keep the residue.
XLS sample on onb vdd vdda 0 level_shifter
XSWP vinp top_p on onb vdda 0 sample_switch
XSWN vinn top_n on onb vdda 0 sample_switch
XDACP top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cap_dac
XDACN top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cap_dac
XDRVP dp8 0 0 0 0 0 0 0 0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vdda 0 dac_driver
XDRVN dn8 0 0 0 0 0 0 0 0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vdda 0 dac_driver

* comparator
XPRE top_p top_n pre_p pre_n onb ipre vdda 0 preamp
XLAT pre_p pre_n comp_clk decide_p decide_n vdd 0 latch

* clock, reset and the latch clock driver as in the top level
Vclk clk_src 0 PULSE({vdd} 0 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
XRclk clk_src clk 0 rppd w=1u l=0.2u
* Reset is released 2 ns into each slot of four clocks, and asserted again 1 ns after the
* run's stop just past the bit-6 strobe, once the next input is set. From the reset on, the
* switches track for 56 ns before the sampling edge (83 ns in the converter, where the
* capacitors return on the falling edge of clock 11), about 30 time constants at ss_hot,
* and the buffer has 77 ns from the return of the capacitors to the next MSB step.
Vrst rst_src 0 PWL(0 0 1.5n 0 2n {vdd}
+ {3*tclk+31.5n} {vdd} {3*tclk+32n} 0 {tslot+1.5n} 0 {tslot+2n} {vdd}
+ {tslot+3*tclk+31.5n} {vdd} {tslot+3*tclk+32n} 0 {2*tslot+1.5n} 0 {2*tslot+2n} {vdd}
+ {2*tslot+3*tclk+31.5n} {vdd} {2*tslot+3*tclk+32n} 0 {3*tslot+1.5n} 0 {3*tslot+2n} {vdd})
XRrst rst_src rst_n 0 rppd w=1u l=0.2u
XPI1_clk clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI1_clk clk_b clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPI2_clk clk_in clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI2_clk clk_in clk_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPI1_rst_n rst_n_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI1_rst_n rst_n_b rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPI2_rst_n rst_n_in rst_n_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI2_rst_n rst_n_in rst_n_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPC1 comp_clk_b comp_clk_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNC1 comp_clk_b comp_clk_q 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPC2 comp_clk comp_clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XNC2 comp_clk comp_clk_b 0 0 sg13_lv_nmos w=2u l=0.13u

* logic, with the top level's bridges
.model sar_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model sar_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.model sar_core d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n
ASARI [decide_n decide_p rst_n_in clk_in] [decide_n_d decide_p_d rst_n_d clk_d] sar_bridge_in
ASAR [decide_n_d decide_p_d rst_n_d clk_d] [valid_d dout9_d dout8_d dout7_d dout6_d dout5_d
+ dout4_d dout3_d dout2_d dout1_d dout0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d
+ dac_n3_d dac_n2_d dac_n1_d dac_n0_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d
+ dac_p2_d dac_p1_d dac_p0_d comp_clk_d sample_d] sar_core
ASARO [dac_n8_d dac_p8_d comp_clk_d sample_d] [dn8 dp8 comp_clk_q sample] sar_bridge_out

* the top level's wire estimates on these nets
XW_vref vref 0 cparasitic c=60f
XW_on on 0 cparasitic c=30f
XW_onb onb 0 cparasitic c=40f
XW_sample sample 0 cparasitic c=10f
XW_comp_clk comp_clk 0 cparasitic c=15f
XW_decide_p decide_p 0 cparasitic c=5f
XW_decide_n decide_n 0 cparasitic c=5f
XW_pre_p pre_p 0 cparasitic c=3f
XW_pre_n pre_n 0 cparasitic c=3f
XW_dp8 dp8 0 cparasitic c=8f
XW_dn8 dn8 0 cparasitic c=8f
* The logic's outputs are low at the operating point, so the sampling switches are open
* there and the top plates have no DC path. 1 Tohm from every node to ground gives them
* one: 0.5 pA on 5.4 pF moves a top plate by 0.01 uV in the 150 ns of a case. Gmin
* stepping never converged on this deck and sometimes left a different starting point
* behind, so the point comes from source stepping, or from ngspice's transient fallback
* where that fails, from top plates set near mid-supply. The switches then track for
* 40 ns before the first sampling edge, which sets the top plates anew. All cases share
* this one operating point, because a new one for each input failed now and then. The
* point is found with both inputs at the common mode, where it converged at every corner;
* with 0.44 V across the open switches it failed at ff_cold. The run stops at 1 ns to set
* the first input.
* The trapezoidal rule here instead of the configuration's gear takes a fifth fewer
* Newton iterations, which keeps the bench near 25 s on one thread; at ff_cold the
* residues moved by 3 uV and the strobe error by 0.08 uV against gear.
.option rshunt=1e12 gminsteps=0 method=trap
.nodeset v(top_p)=0.45 v(top_n)=0.45
.nodeset v(xbuf.xloops.gn1)=1.25 v(xbuf.xloops.gn2)=1.28 v(xbuf.xloops.gp1)={vdda-2.1}
+ v(xbuf.xloops.gp2)={vdda-2.1} v(xbuf.xloops.xota.mirror)={vdda-1.22} v(xbuf.xloops.xota.tail)=1.99
+ v(xbuf.xloops.xota.nsink)=0.76 v(xbuf.xloops.nboost)=0.89 v(xbuf.xloops.xboostp1.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp1.cb)={vdda-1.65} v(xbuf.xloops.xboostp2.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp2.cb)={vdda-1.65} v(xls.dly2)={vdda}

* One transient in slots of four clocks, each a conversion from reset: the switches open on
* the second falling clock edge, the MSB is strobed on the next rising edge and bit 7 one
* clock later; the decisions of bit 7 and below move nothing. The run stops just after each
* slot's bit-6 strobe, and the input for the next slot is set while the switches are open.
* Case 1 decides the MSB low and leaves +0.88 mV, case 2 decides it high and leaves
* -0.88 mV, so the preamp starts each time from the clamp of the other sign.
* The residue moves one for one with the input. Slot 0 runs case 1 at a guess and gives
* the correction, slot 1 runs case 1 within 30 uV of half an LSB, slot 2 runs case 2 at the
* mirror of that input, and slot 3 runs case 2 again, corrected, only if slot 2 missed.
* The settled residue and preamp output are read in the 10 ns before the bit-6 strobe.
.control
save v(top_p) v(top_n) v(pre_p) v(pre_n) v(decide_p) v(decide_n) v(comp_clk) v(bp8) v(bn8)
let good = 1
set wrong = 0
let tclk = 1/24e6
let tslot = 4*tclk
let half_vdd = @vvdd[dc]/2
set half_vdd = "$&half_vdd"
stop when time = 1n
let slot = 0
while slot < 4
  let stop_time = slot*tslot + 30n + 3*tclk + 1n
  stop when time = $&stop_time
  let slot = slot + 1
end
let tstop = 3*tslot + 30n + 3*tclk + 2n

let vd_now = -0.4411
let target = 0.88e-3
let case = 1
let slot = 0
let done = 0
tran 0.5n $&tstop
let vp = 0.45 + vd_now/2
let vn = 0.45 - vd_now/2
alter vinp dc = $&vp
alter vinn dc = $&vn
resume
while done = 0
  let t0 = slot*tslot
  meas tran t_msb when v(comp_clk)=$half_vdd rise=1 from=$&t0
  meas tran t_bit7 when v(comp_clk)=$half_vdd rise=2 from=$&t0
  meas tran t_bit6 when v(comp_clk)=$half_vdd rise=3 from=$&t0
  let top_diff = v(top_p) - v(top_n)
  let pre_diff = v(pre_p) - v(pre_n)
  let from_a = t_bit6 - 20n
  let to_a = t_bit6 - 10n
  let t_read_msb = t_msb + 10n
  let t_read = t_bit7 + 10n
  meas tran residue_a avg top_diff from=$&from_a to=$&to_a
  meas tran residue avg top_diff from=$&to_a to=$&t_bit6
  meas tran pre_a find pre_diff at=$&to_a
  meas tran pre_final find pre_diff at=$&t_bit6
  meas tran pre_at find pre_diff at=$&t_bit7
  meas tran residue_at find top_diff at=$&t_bit7
  meas tran msb_p find v(decide_p) at=$&t_read_msb
  meas tran msb_n find v(decide_n) at=$&t_read_msb
  meas tran bit7_p find v(decide_p) at=$&t_read
  meas tran bit7_n find v(decide_n) at=$&t_read
  meas tran bp8_end find v(bp8) at=$&t_bit6
  meas tran bn8_end find v(bn8) at=$&t_bit6

  * the MSB must have gone the full-swing way and stepped its own side
  * and the time from the strobe to half the step
  if case = 1
    let msb_right = msb_n gt $half_vdd and msb_p lt $half_vdd and bp8_end gt 0.8
    meas tran t_step when v(bp8)=0.45 rise=1 from=$&t_msb
  else
    let msb_right = msb_p gt $half_vdd and msb_n lt $half_vdd and bn8_end gt 0.8
    meas tran t_step when v(bn8)=0.45 rise=1 from=$&t_msb
  end
  if msb_right = 0
    echo "slot $&slot: the MSB decision or its step is not the one the case needs"
    let good = 0
  end
  if abs(residue - residue_a) > 20e-6
    echo "slot $&slot: the residue still moves by more than 20 uV in the clock after the bit-7 strobe"
    let good = 0
  end
  let miss = target - residue
  echo "slot $&slot: case $&case, input $&vd_now V, residue $&residue V"

  * a slot within 30 uV of half an LSB is the case's measurement
  let counts = 0
  if abs(miss) < 30e-6
    let counts = 1
  else
    if slot = 1 | slot = 3
      echo "slot $&slot: the residue misses half an LSB by more than 30 uV after its correction"
      let good = 0
    end
  end
  if counts = 1
    let decided_p = bit7_p gt $half_vdd and bit7_n lt $half_vdd
    let decided_n = bit7_n gt $half_vdd and bit7_p lt $half_vdd
    if case = 1
      let right = decided_p
      let residue_1 = residue
      let pre_at_1 = pre_at
      let pre_final_1 = pre_final
    else
      let right = decided_n
      let residue_2 = residue
      let pre_at_2 = pre_at
      let pre_final_2 = pre_final
    end
    if right = 0
      let wrong_now = $wrong + 1
      set wrong = "$&wrong_now"
    end
    let residue_uv = residue*1e6
    let dac_delay_ns = (t_step - t_msb)*1e9
    let top_error_uv = (residue_at - residue)*1e6
    let pre_error_mv = (pre_at - pre_final)*1e3
    let pre_drift_mv = (pre_a - pre_final)*1e3
    echo "case $&case"
    print residue_uv top_error_uv pre_error_mv pre_drift_mv dac_delay_ns decided_p decided_n
  end

  * the next slot's input
  if counts = 1 & case = 1
    let case = 2
    let target = -0.88e-3
    let vd_now = -vd_now
  else
    let vd_now = vd_now + miss
  end
  if counts = 1 & slot > 1
    let done = 1
  end
  if good = 0 | slot >= 3
    let done = 1
  end
  if done = 0
    let vp = 0.45 + vd_now/2
    let vn = 0.45 - vd_now/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let slot = slot + 1
    resume
  end
end

if case = 1 | counts = 0
  echo "case 2 was not measured"
  let good = 0
end
if good = 1
  * preamp gain from the two settled outputs, then the error left at the strobe referred
  * to the input through it
  let gain = (pre_final_1 - pre_final_2)/(residue_1 - residue_2)
  let error_1 = abs(pre_at_1 - pre_final_1)/gain
  let error_2 = abs(pre_at_2 - pre_final_2)/gain
  let worst = error_1
  if error_2 > error_1
    let worst = error_2
  end
  print gain
  if gain < 2
    echo "preamp gain of the settled outputs below 2"
    let good = 0
  end
end
if good = 1
  let strobe_error_uv = worst*1e6
  echo "wrong_decisions = $wrong"
  echo "strobe_error_uv = $&strobe_error_uv"
else
  echo "error: the decision could not be measured, no figures"
end
.endc
.end
