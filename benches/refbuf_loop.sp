* refbuf_loop: reference buffer loop gain and phase margin into the DAC and decap

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ipre returned through a diode as in the preamp
xbias ibuf iboost ipre vdda 0 bias_gen
xpre ipre ipre vdda vdda sg13_hv_pmos w=4u l=1u

* 0.9 V reference input through 1 kohm
vsrc src 0 0.9
xrsrc src vin 0 rppd w=1u l=3.8u
xcin vin 0 cap_cmim w=20u l=20u

* buffer and its load
xbuf vin vref ibuf iboost vdda 0 ref_buffer
xdec vref 0 ref_decap
xdrvp dp8 0 0 0 0 0 0 0 0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd 0 dac_driver
xdrvn 0 0 0 0 0 0 0 0 0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cap_dac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cap_dac

* sampling switches on the common mode
vsample sample_src 0 {vdd}
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
vcm cm_src 0 0.45
xrcm cm_src cm 0 rppd w=1u l=3.8u
xswp cm topp on onb vdda 0 sample_switch
xswn cm topn on onb vdda 0 sample_switch

* msb bit of the p side, low
vd8 d8_src 0 0
xrd8 d8_src dp8 0 rppd w=0.5u l=4u

.control
save vref vin on xbuf.fb xbuf.f1 xbuf.f2 xbuf.mirror
set ok = 1

* operating point while tracking: every bottom plate at ground, top plates held
op
let offset = v(vref) - v(vin)
let switch_drive = @vdda[dc] - v(on)

* At -40 C .op can fall back to a transient solution, which may leave the
* buffer off balance, the bias at zero or the level shifter undecided.
if abs(offset) > 5e-3
  echo "operating point check failed: vref - vin = $&offset V"
  set ok = 0
end
if switch_drive > 0.1
  echo "operating point check failed: switch gate $&switch_drive V below vdda"
  set ok = 0
end
if $ok = 1
  echo "folding nodes f1 and f2"
  let fold_v = v(xbuf.f1)
  print fold_v
  let fold_v = v(xbuf.f2)
  print fold_v
  echo "Vds - Vdsat of sinks 1 and 2, then nmos cascodes 1 and 2"
  let sat_margin_v = v(xbuf.f1) - @n.xbuf.xmn_sink1.nsg13_hv_nmos[vdss]
  print sat_margin_v
  let sat_margin_v = v(xbuf.f2) - @n.xbuf.xmn_sink2.nsg13_hv_nmos[vdss]
  print sat_margin_v
  let sat_margin_v = v(xbuf.mirror) - v(xbuf.f1) - @n.xbuf.xmn_casc1.nsg13_hv_nmos[vdss]
  print sat_margin_v
  let sat_margin_v = v(vref) - v(xbuf.f2) - @n.xbuf.xmn_casc2.nsg13_hv_nmos[vdss]
  print sat_margin_v
end

* The loop is broken in series at the pair's gate while tracking. The probe
* holds 1 V from vref to the gate, so the return is 1 - v(fb). Every bottom
* plate is then at ground, the lightest load vref sees, so the margin is the
* lowest. With the msb plate on vref and the top plates floating it came out
* 5 to 6 degrees higher, but that state leaves .op nearly singular.
if $ok = 1
  alter @v.xbuf.vloop[acmag] = 1
  ac dec 50 10 10g
  let return_ratio = (1 - v(xbuf.fb))/v(xbuf.fb)
  let gain_db = db(return_ratio)
  let phase = 180/pi*cph(return_ratio)
  let f_unity = -1
  meas ac f_unity when gain_db=0 fall=1
  if f_unity < 0
    echo "no unity crossing of the loop gain"
    set ok = 0
  end
end
if $ok = 1
  meas ac phase_unity find phase at=$&f_unity
  let lag = phase[0] - phase_unity

  * Positive feedback at low frequency starts from -180 degrees, so its
  * margin is the bare lag, which is negative.
  if real(return_ratio[0]) > 0
    let phase_margin_deg = 180 - lag
  else
    let phase_margin_deg = -lag
  end
  let loop_gain_db = gain_db[0]
  print loop_gain_db phase_margin_deg
end
.endc
.end
