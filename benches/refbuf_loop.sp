* refbuf_loop: reference buffer loop gain and phase margin into the DAC and decap
.include $ROOT/cells/ref_buffer.sp

* The buffer's load and bias, for configurations that list only the buffer's
* leaves; where they are listed cells too, signoff uses its own copies.
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/ref_decap.sp
.include $ROOT/cells/dac_driver.sp
.include $ROOT/cells/cap_dac.sp
.include $ROOT/cells/level_shifter.sp
.include $ROOT/cells/sample_switch.sp
.include $ROOT/cells/ref_input.sp
.include $ROOT/benches/sources.sp

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ipre returned through a diode as in the preamp
xbias ibuf iboost ipre vdda 0 bias_gen
xpre ipre ipre vdda vdda sg13_hv_pmos w=4u l=1u

* 0.9 V reference through the datasheet's largest source impedance, into the IP's
* own reference input
vsrc src 0 0.9
xrsrc src vin ref_source
xin vin 0 ref_input

* buffer with its boost loops closed and its main loop broken at the pair's gate
* The output side (vref, through the ammeter va) and the gate side (fb) meet at
* inj, where vinj injects a voltage in series and iinj a current in shunt.
xbuf vin fb vref f1 f1 f2 f2 x1 x1 x2 x2 ibuf iboost vdda 0 ref_buffer_open
va inj vref dc 0
vinj fb inj dc 0 ac 0
iinj 0 inj dc 0 ac 0

* load
xdec vref 0 ref_decap
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vdda 0
+ dac_driver
xdrvn 0 0 0 0 0 0 0 0 0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vdda 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cap_dac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cap_dac

* sampling switches on the common mode
vsample sample_src 0 {vdd}
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
vcm cm_src 0 0.45
xrcmp cm_src cmp input_source
xrcmn cm_src cmn input_source
xswp cmp topp on onb vdda 0 sample_switch
xswn cmn topn on onb vdda 0 sample_switch

* the p side's bits, low while tracking and all high in the raised state
vbits bits_src 0 0
xrd8 bits_src dp8 0 rppd w=0.5u l=4u
xrd7 bits_src dp7 0 rppd w=0.5u l=4u
xrd6 bits_src dp6 0 rppd w=0.5u l=4u
xrd5 bits_src dp5 0 rppd w=0.5u l=4u
xrd4 bits_src dp4 0 rppd w=0.5u l=4u
xrd3 bits_src dp3 0 rppd w=0.5u l=4u
xrd2 bits_src dp2 0 rppd w=0.5u l=4u
xrd1 bits_src dp1 0 rppd w=0.5u l=4u
xrd0 bits_src dp0 0 rppd w=0.5u l=4u

* saturation replicas
* An extracted netlist renumbers its devices, so Vdsat is read from a copy of
* each folding sink and nmos cascode, sized as in ref_ota and driven by ideal
* copies of its terminal voltages.
eg_sink g_sink 0 xbuf.xota.nsink 0 1
ed_sink1 d_sink1 0 f1 0 1
ed_sink2 d_sink2 0 f2 0 1
xrep_sink1 d_sink1 g_sink 0 0 sg13_hv_nmos w=336u l=1u ng=16
xrep_sink2 d_sink2 g_sink 0 0 sg13_hv_nmos w=336u l=1u ng=16
eg_casc1 g_casc1 0 xbuf.gn1 0 1
eg_casc2 g_casc2 0 xbuf.gn2 0 1
ed_casc1 d_casc1 0 xbuf.xota.mirror 0 1
ed_casc2 d_casc2 0 vref 0 1
es_casc1 s_casc1 0 f1 0 1
es_casc2 s_casc2 0 f2 0 1
xrep_casc1 d_casc1 g_casc1 s_casc1 0 sg13_hv_nmos w=50u l=0.5u ng=5
xrep_casc2 d_casc2 g_casc2 s_casc2 0 sg13_hv_nmos w=50u l=0.5u ng=5

* Newton's start, near the typical point; the pmos side follows vdda
* On the extracted leaves at ff_cold these hints alone sent the operating point
* through a transient fallback that failed at the bias generator; a 1 Tohm
* shunt on every node lets the fallback finish instead. At tt on the extracted
* leaves it lowers the loop gain from 100.730 to 100.717 dB and leaves the phase
* margin at 72.38 degrees.
.option rshunt=1e12
.nodeset v(xbuf.gn1)=1.25 v(xbuf.gn2)=1.28 v(xbuf.gp1)={vdda-2.1} v(xbuf.gp2)={vdda-2.1}
+ v(xbuf.xota.mirror)={vdda-1.22} v(xbuf.xota.tail)=1.99 v(xbuf.xota.nsink)=0.76 v(xbuf.nboost)=0.89
+ v(xbuf.xboostp1.ca)={vdda-1.21} v(xbuf.xboostp1.cb)={vdda-1.65} v(xbuf.xboostp2.ca)={vdda-1.21}
+ v(xbuf.xboostp2.cb)={vdda-1.65} v(xls.dly2)={vdda}

.control
* ngspice's transient fallback in 10 ns steps over 10 us: with the thick-oxide DAC
* drivers tried for review G5 its default 100 ns steps failed at the first step at
* some corners; the lv drivers reach their point with these steps at all five.
optran 1 0 1 10n 10u 0
save vref vin on fb f1 f2 xbuf.gn1 xbuf.gn2 xbuf.xota.mirror i(va) i(vinj)
save bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
save @n.xrep_sink1.nsg13_hv_nmos[vdss] @n.xrep_sink2.nsg13_hv_nmos[vdss]
save @n.xrep_casc1.nsg13_hv_nmos[vdss] @n.xrep_casc2.nsg13_hv_nmos[vdss]
let vdd_level = @vdd[dc]

* Two DAC states, each with its own operating point and loop.
* 1, tracking: every bottom plate at ground and the switches on, the lightest
* capacitive load on vref.
* 2, raised: every bit of the p side up, as at the end of a conversion whose
* decisions all fell on the p side. A bit is raised on one side only, so no
* state holds more plates at vref. Each raised plate's pull-down then stands
* off vref, next to the low side's pull-ups, and both leak from it. The
* switches stay on: with the top plates open, ngspice found no operating point
* at tt and ss_hot. The DC load on vref, the drivers' leakage, is the same
* either way, and the raised plates then load vref with their full capacitance.
foreach state 1 2
  set ok = 1
  if $state = 1
    echo "DAC state 1, tracking: every bottom plate at ground, switches on"
    set low = ( bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 )
  else
    echo "DAC state 2, raised: every p-side bottom plate at vref, switches on"
    alter vbits dc = $&vdd_level
    set raised = ( bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 )
    set low = ( bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 )
  end

  * operating point
  * At some corners ngspice reaches this point only through its transient
  * fallback. A true DC solution holds still, so the point is checked by 20 us
  * of transient from it, over which no node of the loop may move by 1 mV. That
  * is ten times the solver's tolerance on a 1 V node (reltol 1e-4), and far
  * below the error of a point that has not settled.
  tran 10n 20u
  let drift = 0
  foreach node vref fb f1 f2 xbuf.gn1 xbuf.gn2 xbuf.xota.mirror
    let span = vecmax(v($node)) - vecmin(v($node))
    if span > drift
      let drift = span
    end
  end
  let op_drift_uv = 1e6*drift
  print op_drift_uv
  if op_drift_uv > 1000
    echo "operating point check failed: the loop drifts from its DC point"
    set ok = 0
  end
  let offset = v(vref)[0] - v(vin)[0]
  if abs(offset) > 5e-3
    echo "operating point check failed: vref - vin = $&offset V"
    set ok = 0
  end
  let switch_gate = v(on)[0]
  if switch_gate < @vdda[dc] - 0.1
    echo "operating point check failed: switch gate at $&switch_gate V, the switches not on"
    set ok = 0
  end

  * Each plate where its bits put it, within 1 mV: a raised plate at vref, so
  * that its pull-up is on and its pull-down stands off the full reference.
  if $state = 2
    foreach plate $raised
      let plate_error = v($plate)[0] - v(vref)[0]
      if abs(plate_error) > 1e-3
        echo "operating point check failed: $plate is $&plate_error V from vref"
        set ok = 0
      end
    end
  end
  foreach plate $low
    let plate_level = v($plate)[0]
    if abs(plate_level) > 1e-3
      echo "operating point check failed: $plate at $&plate_level V"
      set ok = 0
    end
  end

  if $ok = 1
    echo "folding nodes f1 and f2"
    let fold_v = v(f1)[0]
    print fold_v
    let fold_v = v(f2)[0]
    print fold_v
    echo "Vds - Vdsat of sinks 1 and 2, then nmos cascodes 1 and 2"
    let sat_margin_v = v(f1)[0] - @n.xrep_sink1.nsg13_hv_nmos[vdss][0]
    print sat_margin_v
    let sat_margin_v = v(f2)[0] - @n.xrep_sink2.nsg13_hv_nmos[vdss][0]
    print sat_margin_v
    let sat_margin_v = v(xbuf.xota.mirror)[0] - v(f1)[0] - @n.xrep_casc1.nsg13_hv_nmos[vdss][0]
    print sat_margin_v
    let sat_margin_v = v(vref)[0] - v(f2)[0] - @n.xrep_casc2.nsg13_hv_nmos[vdss][0]
    print sat_margin_v
  end

  * Two injections at the break, combined as Middlebrook's double injection:
  * T = (Tv Ti - 1)/(Tv + Ti + 2). The pair's gate takes enough current near
  * crossover that the voltage ratio Tv alone reads the loop high.
  if $ok = 1
    alter @vinj[acmag] = 1
    ac dec 50 10 10g
    alter @vinj[acmag] = 0
    let tv = -v(vref)/v(fb)
    set tvplot = $curplot
    alter @iinj[acmag] = 1
    ac dec 50 10 10g
    alter @iinj[acmag] = 0
    let ti = -i(va)/i(vinj)
    let return_ratio = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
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

    * the margin that the voltage injection alone would give
    let gain_v = db({$tvplot}.tv)
    let phase_v = 180/pi*cph({$tvplot}.tv)
    let f_unity_v = -1
    meas ac f_unity_v when gain_v=0 fall=1
    meas ac phase_unity_v find phase_v at=$&f_unity_v
    let voltage_only_margin_deg = 180 - phase_v[0] + phase_unity_v
    print loop_gain_db phase_margin_deg voltage_only_margin_deg

    * the datasheet's plot of the loop, while tracking
    if $state = 1
      wrdata refbuf_loop_gain.txt gain_db phase
    end
  end

  * A state that fails voids the run, so the other state's figures cannot
  * pass alone.
  if $ok = 0
    echo "error: DAC state $state could not be measured, no figures"
  end
end
.endc
.end
