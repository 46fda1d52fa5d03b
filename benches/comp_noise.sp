comp_noise: input-referred noise of the preamplifier at two common modes

* An estimate from .noise, since ngspice has no periodic noise analysis. The latch samples
* in far less time than the preamp settles, so we integrate the whole output noise and refer
* it to the input by the low-frequency gain. The latch's own noise is not included.

.param vcm=0.45

* supplies and bias
vsa sa 0 {vdda}
xrsa sa vdda 0 rsil w=2u l=3u
vsd sd 0 {vdd}
xrsd sd vdd 0 rsil w=2u l=3u
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* DAC stand-ins through 50 ohm, whose noise adds well under 1% to the result
vip sip 0 dc {vcm} ac 1
vin sin 0 dc {vcm}
xrip sip top_p 0 rsil w=1u l=7u
xrin sin top_n 0 rsil w=1u l=7u
xcp top_p 0 cap_cmim w=55u l=55u
xcn top_n 0 cap_cmim w=55u l=55u

* preamp on, latch held in reset
ven sen 0 {vdda}
xren sen en 0 rppd w=1u l=4u
vclk sclk 0 0
xrclk sclk clk 0 rppd w=1u l=4u
xpre top_p top_n pre_p pre_n en ipre vdda 0 preamp
xlat pre_p pre_n clk outp outn vdd 0 latch

* Newton's start for the tail's source, which follows the common mode
.nodeset v(xpre.ts)={1.5+vcm/2}

.control
save pre_p pre_n xpre.ts xpre.cm
set ok = 1
foreach cm 0.45 0.9
  alterparam vcm = $cm
  reset

  * At some corners ngspice reaches the operating point only through its
  * transient fallback. A true DC solution holds still, so 20 us of transient
  * from it may move the preamp's outputs and tail by no more than 1 mV.
  tran 10n 20u
  let drift = 0
  foreach node pre_p pre_n xpre.ts xpre.cm
    let span = vecmax(v($node)) - vecmin(v($node))
    if span > drift
      let drift = span
    end
  end
  let op_drift_uv = 1e6*drift
  print op_drift_uv
  if op_drift_uv > 1000
    echo "operating point check failed: the preamp drifts from its DC point"
    set ok = 0
  end
  ac dec 10 1k 1meg
  let gain_lf = mag(v(pre_p) - v(pre_n))
  meas ac gain find gain_lf at=10k
  set gain_value = "$&gain"
  noise v(pre_p, pre_n) vip dec 20 1k 10G
  let noise_uv = onoise_total/$gain_value*1e6
  if $ok = 1
    echo "noise_uv = $&noise_uv"
  end
end
.endc
.end
