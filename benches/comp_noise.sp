comp_noise: input-referred noise of the preamplifier and the latch at two common modes

* Both are estimates from .noise, since ngspice has no periodic noise analysis. The latch
* samples in far less time than the preamp settles, so we integrate the preamp's whole
* output noise and refer it to the input by its low-frequency gain (noise_uv).
*
* The latch's noise is what its input pair adds while it integrates, from the strobe until
* its outputs begin to fall and the cross-coupled pairs take over. Noise that comes in later
* is divided by the gain of that integration, so we leave it out. A free copy of the latch,
* clocked once, gives the window T. A second copy is biased for .noise as it integrates:
* clock high, inputs at the preamp's output level, its pair's drains held at their mean
* over the window and its outputs at their reset level. The held drains' currents, against
* the input, give the pair's input-referred noise density S(f) whatever load the drains
* integrate on. Averaging over T weights S by sinc^2(pi f T), which for white noise gives
* S/(2T). The result is referred to the comparator's input by the preamp's gain, which has
* settled by the strobe (latch_noise_uv), and added to the preamp's in quadrature
* (comparator_noise_uv).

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

* two latch copies on a supply of their own, inputs set to the preamp's output level
vsl sl 0 {vdd}
xrsl sl vl 0 rsil w=2u l=3u
vlp lp 0 dc 0.8 ac 1
vln ln 0 dc 0.8

* window copy, one strobe at 1 ns
vclkw sclkw 0 pwl(0 0 1n 0 1.05n {vdd})
xrclkw sclkw clkw 0 rppd w=1u l=4u
xlatw lp ln clkw outwp outwn vl 0 latch

* noise copy, integrating, its drains read as currents through 1 Mohm transresistances
vclkn sclkn 0 {vdd}
xrclkn sclkn clkn 0 rppd w=1u l=4u
xlatn lp ln clkn outnp outnn vl 0 latch
vholdp xlatn.xp 0 1
vholdn xlatn.xn 0 1
vresetp xlatn.dp 0 {vdd}
vresetn xlatn.dn 0 {vdd}
hsensep sensep 0 vholdp 1meg
hsensen sensen 0 vholdn 1meg

* Newton's start for the tail's source, which follows the common mode
.nodeset v(xpre.ts)={1.5+vcm/2}

.control
save pre_p pre_n xpre.ts xpre.cm clkw xlatw.xp xlatw.dp xlatw.dn vl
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
  let output_level = (v(pre_p)[0] + v(pre_n)[0])/2
  set output_level = "$&output_level"

  ac dec 10 1k 1meg
  let gain_lf = mag(v(pre_p) - v(pre_n))
  meas ac gain find gain_lf at=10k
  set gain_value = "$&gain"
  noise v(pre_p, pre_n) vip dec 20 1k 10G
  let noise_uv = onoise_total/$gain_value*1e6
  set noise_value = "$&noise_uv"
  if $ok = 1
    echo "noise_uv = $noise_value"
  end

  * the integration window, from the strobe's midpoint until the outputs are 10% down
  alter vlp dc = $output_level
  alter vln dc = $output_level
  tran 10p 2n
  let half = v(vl)[0]/2
  let outputs_down = 0.9*v(vl)[0]
  let output_mean = (v(xlatw.dp) + v(xlatw.dn))/2
  let t_strobe = 0
  let t_down = 0
  meas tran t_strobe when v(clkw)=half rise=1
  meas tran t_down when output_mean=outputs_down fall=1 td=1n
  let window = t_down - t_strobe
  if window < 5p | window > 1n
    echo "error: no integration window found, $&window s from the strobe"
    set ok = 0
    let window = 1n
  end
  let window_ps = 1e12*window
  set window_ps = "$&window_ps"
  set window = "$&window"
  meas tran drain_mean avg v(xlatw.xp) from=$&t_strobe to=$&t_down
  alter vholdp dc = $&drain_mean
  alter vholdn dc = $&drain_mean

  noise v(sensep, sensen) vlp dec 20 1k 1T
  setplot previous
  let x = pi*frequency*$window
  let weighted = inoise_spectrum^2*(sin(x)/x)^2
  let points = length(weighted)
  let steps = frequency[1,points-1] - frequency[0,points-2]
  let areas = (weighted[1,points-1] + weighted[0,points-2])/2*steps
  let latch_input_uv = 1e6*sqrt(mean(areas)*(points - 1))
  let latch_noise_uv = latch_input_uv/$gain_value
  let comparator_noise_uv = sqrt($noise_value^2 + latch_noise_uv^2)
  if $ok = 1
    echo "window_ps = $window_ps"
    echo "latch_input_uv = $&latch_input_uv"
    echo "latch_noise_uv = $&latch_noise_uv"
    echo "comparator_noise_uv = $&comparator_noise_uv"
  end
end
.endc
.end
