* refbuf_boost: stability of the four boost loops of the reference buffer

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
save vref vin on xbuf.fg1 xbuf.fg2 xbuf.xg1 xbuf.xg2
set ok = 1

* tracking state, main loop closed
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

* Each boost loop is broken in series at its booster's input: the nmos loops
* between folding node and follower gate, the pmos loops between cascode
* source and booster gate. Loops 1 to 4 are nmos 1, nmos 2, pmos 1, pmos 2.
foreach loop 1 2 3 4
  if $loop = 1
    set probe = vboostn1
  end
  if $loop = 2
    set probe = vboostn2
  end
  if $loop = 3
    set probe = vboostp1
  end
  if $loop = 4
    set probe = vboostp2
  end
  if $ok = 1
    alter v.xbuf.$probe acmag = 1
    ac dec 50 10 100g
    alter v.xbuf.$probe acmag = 0
    let gate = v(xbuf.fg1)
    if $loop = 2
      let gate = v(xbuf.fg2)
    end
    if $loop = 3
      let gate = v(xbuf.xg1)
    end
    if $loop = 4
      let gate = v(xbuf.xg2)
    end

    * The probe holds 1 V between the gate side and the node it returns from,
    * so the loop is read from the gate side alone and follows the actual wiring.
    let return_ratio = (1 - gate)/gate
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
    echo "boost loop $loop ($probe): unity gain at $&f_unity Hz"
    print low_gain_db phase_margin_deg
  end
end
.endc
.end
