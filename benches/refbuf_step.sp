* refbuf_step: reference settling after the MSB step of the DAC
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ipre returned through a diode as in the preamp
xbias ibuf iboost ipre vdda 0 bias_gen
xpre ipre ipre vdda vdda sg13_hv_pmos w=4u l=1u

* 0.9 V reference through the datasheet's largest source impedance, into the IP's own input network
vsrc src 0 0.9
xrsrc src vin ref_source
xin vin 0 ref_input

* buffer and its load
xbuf vin vref ibuf iboost vdda 0 ref_buffer
xdec vref 0 ref_decap
xdrvp dp8 0 0 0 0 0 0 0 0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vdda 0 dac_driver
xdrvn 0 0 0 0 0 0 0 0 0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vdda 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cap_dac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cap_dac

* sampling switches on the common mode, opened at 60 ns
vsample sample_src 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
vcm cm_src 0 0.45
xrcm cm_src cm input_source
xswp cm topp on onb vdda 0 sample_switch
xswn cm topn on onb vdda 0 sample_switch

* msb bit of the p side, raised at 100 ns
vd8 d8_src 0 pwl(0 0 100n 0 100.2n {vdd})
xrd8 d8_src dp8 0 rppd w=0.5u l=4u

* Newton's start, near the typical point; the pmos side follows vdda
.nodeset v(xbuf.xloops.gn1)=1.25 v(xbuf.xloops.gn2)=1.28 v(xbuf.xloops.gp1)={vdda-2.1}
+ v(xbuf.xloops.gp2)={vdda-2.1} v(xbuf.xloops.xota.mirror)={vdda-1.22} v(xbuf.xloops.xota.tail)=1.99
+ v(xbuf.xloops.xota.nsink)=0.76 v(xbuf.xloops.nboost)=0.89 v(xbuf.xloops.xboostp1.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp1.cb)={vdda-1.65} v(xbuf.xloops.xboostp2.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp2.cb)={vdda-1.65} v(xls.dly2)={vdda}

.control
save vref vin on dp8 xbuf.xloops.gn1 xbuf.xloops.gn2 xbuf.xloops.gp1 xbuf.xloops.gp2
set ok = 1
tran 0.1n 500n

* the datasheet's plot of the step
wrdata refbuf_step_wave.txt v(vref) v(dp8)

* step time: the bit's driver input crossing vdd/2
let half_vdd = @vdd[dc]/2
meas tran t_step when v(dp8)=half_vdd rise=1
meas tran v_before find v(vref) at=99n
meas tran v_input find v(vin) at=99n
meas tran v_switch find v(on) at=50n

* A buffer that latched or lost its bias, or a transient fallback of the
* initial .op at -40 C that left it off balance, shows up as offset here.
let vref_offset_mv = 1000*(v_before - v_input)
print vref_offset_mv
if v_switch < @vdda[dc] - 0.1
  echo "switch gate at $&v_switch V while tracking"
  set ok = 0
end
meas tran v_low min v(vref) from=100n to=130n
let t_window = t_step + 18n

* Final value: the mean from 400 to 500 ns, 300 ns after the step. A second
* estimate from 300 to 350 ns must agree within 20 uV, or vref is still moving.
meas tran v_final avg v(vref) from=400n to=500n
meas tran v_early avg v(vref) from=300n to=350n
let final_drift_mv = 1000*abs(v_final - v_early)
print final_drift_mv
if final_drift_mv > 0.02
  echo "vref still moves after 300 ns"
  set ok = 0
end

let error = abs(v(vref) - v_final)
meas tran error_max max error from=$&t_window to=500n
if $ok = 1
  let settle_error_mv = 1000*error_max
  let droop_mv = 1000*(v_before - v_low)
  print settle_error_mv droop_mv
end

* Booster outputs gn1, gn2 (nmos cascode gates) and gp1, gp2 (pmos cascode
* gates) before the step, at 2, 5 and 18 ns after it, and their widest
* excursion from the value before the step.
foreach node gn1 gn2 gp1 gp2
  meas tran v0 find v(xbuf.xloops.$node) at=99n
  foreach delay 2n 5n 18n
    let t_probe = t_step + $delay
    meas tran booster_now find v(xbuf.xloops.$node) at=$&t_probe
    let booster_v = booster_now
    echo "$node at step + $delay"
    print booster_v
  end
  let swing = abs(v(xbuf.xloops.$node) - v0)
  meas tran swing_max max swing from=$&t_step to=500n
  let booster_swing_v = swing_max
  echo "$node before the step, then its widest excursion"
  let booster_v = v0
  print booster_v booster_swing_v
end
.endc
.end
