* refbuf_boost: stability of the four boost loops of the reference buffer
.include $ROOT/cells/ref_buffer.sp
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

* buffer with its main loop closed and each boost loop broken at its booster's input
* Loop k returns from its node (f1, f2, x1, x2) through the ammeter vak to jk,
* where vinjk injects a voltage in series towards the booster's input (sn1,
* sn2, sp1, sp2) and iinjk a current in shunt.
xbuf vin vref vref f1 sn1 f2 sn2 x1 sp1 x2 sp2 ibuf iboost vdda 0 ref_buffer_open
va1 j1 f1 dc 0
vinj1 sn1 j1 dc 0 ac 0
iinj1 0 j1 dc 0 ac 0
va2 j2 f2 dc 0
vinj2 sn2 j2 dc 0 ac 0
iinj2 0 j2 dc 0 ac 0
va3 j3 x1 dc 0
vinj3 sp1 j3 dc 0 ac 0
iinj3 0 j3 dc 0 ac 0
va4 j4 x2 dc 0
vinj4 sp2 j4 dc 0 ac 0
iinj4 0 j4 dc 0 ac 0

* load
xdec vref 0 ref_decap
xdrvp dp8 0 0 0 0 0 0 0 0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vdda 0 dac_driver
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

* msb bit of the p side, low
vd8 d8_src 0 0
xrd8 d8_src dp8 0 rppd w=0.5u l=4u

* Newton's start, near the typical point; the pmos side follows vdda
.nodeset v(xbuf.gn1)=1.25 v(xbuf.gn2)=1.28 v(xbuf.gp1)={vdda-2.1} v(xbuf.gp2)={vdda-2.1}
+ v(xbuf.xota.mirror)={vdda-1.22} v(xbuf.xota.tail)=1.99 v(xbuf.xota.nsink)=0.76 v(xbuf.nboost)=0.89
+ v(xbuf.xboostp1.ca)={vdda-1.21} v(xbuf.xboostp1.cb)={vdda-1.65} v(xbuf.xboostp2.ca)={vdda-1.21}
+ v(xbuf.xboostp2.cb)={vdda-1.65} v(xls.dly2)={vdda}

.control
* ngspice's transient fallback in 10 ns steps over 10 us: with the thick-oxide DAC
* drivers tried for review G5 its default 100 ns steps failed at the first step at
* some corners; the lv drivers reach their point with these steps at all five.
optran 1 0 1 10n 10u 0
save vref vin on f1 f2 x1 x2 sn1 sn2 sp1 sp2 xbuf.gn1 xbuf.gn2 xbuf.gp1 xbuf.gp2
save i(va1) i(va2) i(va3) i(va4) i(vinj1) i(vinj2) i(vinj3) i(vinj4)
set ok = 1

* tracking state, main loop closed
* The point is checked as in refbuf_loop: 20 us of transient from it may move
* no node of the loops by 1 mV.
tran 10n 20u
let drift = 0
foreach node vref f1 f2 x1 x2 xbuf.gn1 xbuf.gn2 xbuf.gp1 xbuf.gp2
  let span = vecmax(v($node)) - vecmin(v($node))
  if span > drift
    let drift = span
  end
end
let op_drift_uv = 1e6*drift
print op_drift_uv
if op_drift_uv > 1000
  echo "operating point check failed: the loops drift from their DC point"
  set ok = 0
end
let offset = v(vref)[0] - v(vin)[0]
let switch_drive = @vdda[dc] - v(on)[0]
if abs(offset) > 5e-3
  echo "operating point check failed: vref - vin = $&offset V"
  set ok = 0
end
if switch_drive > 0.1
  echo "operating point check failed: switch gate $&switch_drive V below vdda"
  set ok = 0
end

* Each loop with two injections, combined as in refbuf_loop. Loops 1 to 4 are
* nmos 1, nmos 2, pmos 1, pmos 2.
foreach loop 1 2 3 4
  if $loop = 1
    set ret = f1
    set sense = sn1
  end
  if $loop = 2
    set ret = f2
    set sense = sn2
  end
  if $loop = 3
    set ret = x1
    set sense = sp1
  end
  if $loop = 4
    set ret = x2
    set sense = sp2
  end
  if $ok = 1
    alter vinj$loop acmag = 1
    ac dec 50 10 100g
    alter vinj$loop acmag = 0
    let tv = -v($ret)/v($sense)
    set tvplot = $curplot
    alter iinj$loop acmag = 1
    ac dec 50 10 100g
    alter iinj$loop acmag = 0
    let ti = -i(va$loop)/i(vinj$loop)
    let return_ratio = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
    let gain_db = db(return_ratio)
    let phase = 180/pi*cph(return_ratio)
    let f_unity = -1
    meas ac f_unity when gain_db=0 fall=1
    if f_unity < 0
      echo "no unity crossing in boost loop $loop"
      set ok = 0
    end
  end
  if $ok = 1
    meas ac phase_unity find phase at=$&f_unity
    let lag = phase[0] - phase_unity

    * A loop that is positive at low frequency starts from -180 degrees, so
    * its margin is the bare lag, which is negative.
    if real(return_ratio[0]) > 0
      let phase_margin_deg = 180 - lag
    else
      let phase_margin_deg = -lag
    end
    let low_gain_db = gain_db[0]
    echo "boost loop $loop ($ret to $sense): unity gain at $&f_unity Hz"
    print low_gain_db phase_margin_deg
  end
end
.endc
.end
