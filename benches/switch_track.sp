switch_track: tracking time constant of the sampling switches at three input levels
.include $ROOT/benches/sources.sp

* A 1 Tohm shunt on every node lets gmin stepping reach the operating point at
* ff_cold_wcs, where the level shifter's and bias generator's loops stall the
* plain Newton steps; it draws below 4 pA a node and leaves tau unchanged.
.option rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ibuf and iboost returned through diodes as in the buffer
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* switches on, as while the converter tracks
vsample sample_src 0 {vdd}
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
xswp inp topp on onb vdda 0 sample_switch
xswn inn topn on onb vdda 0 sample_switch

* arrays with every bottom plate held low by its driver
vvref vref_src 0 0.9
xrvref vref_src vref 0 rsil w=10u l=2u
xdrvp 0 0 0 0 0 0 0 0 0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vdda 0 dac_driver
xdrvn 0 0 0 0 0 0 0 0 0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vdda 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cap_dac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cap_dac

* preamp in its tracking state, latch behind it
xpre topp topn pre_p pre_n onb ipre vdda 0 preamp
vclk clk_src 0 0
xrclk clk_src clk 0 rppd w=1u l=4u
xlat pre_p pre_n clk outp outn vdd 0 latch

* Inputs: a level set by the run and a 2 mV step at 30 ns, through the datasheet's
* largest source impedance, so that tau is the one the converter has from such a source.
vlevp levp 0 0.45
vstepp srcp levp pwl(0 0 30n 0 30.02n 2m)
xrinp srcp inp input_source
vlevn levn 0 0.45
vstepn srcn levn pwl(0 0 30n 0 30.02n 2m)
xrinn srcn inn input_source

* tau is the time to 63.2% of the step on each top plate, whose final value is
* read 44 ns (about fourteen time constants at ss_hot) after the step. The first run holds
* both sides at mid-scale, the second puts them at the ends of the range that
* a sine at 0.9 of full scale spans (0.045 and 0.855 V).
.control
save topp topn on
set ok = 1
let high = 0.855
let low = 0.045
foreach run 1 2
  if $run = 2
    alter vlevp dc = $&high
    alter vlevn dc = $&low
  end
  tran 20p 75n
  meas tran on_level find v(on) at=29n
  if on_level < @vdda[dc] - 0.1
    echo "error: switch gate at $&on_level V while tracking"
    set ok = 0
  end
  meas tran p0 find v(topp) at=29.9n
  meas tran n0 find v(topn) at=29.9n
  meas tran p1 find v(topp) at=74n
  meas tran n1 find v(topn) at=74n
  let p_mark = p0 + 0.632*(p1 - p0)
  let n_mark = n0 + 0.632*(n1 - n0)
  meas tran tp when v(topp)=p_mark rise=1 from=30n
  meas tran tn when v(topn)=n_mark rise=1 from=30n
  let step_p = 1000*(p1 - p0)
  let step_n = 1000*(n1 - n0)
  if abs(step_p - 2) > 0.05 | abs(step_n - 2) > 0.05
    echo "error: top plates moved $&step_p and $&step_n mV for a 2 mV step"
    set ok = 0
  end
  if $ok = 1
    if $run = 1
      let tau_mid_ns = (tp - 30.01n)*1e9
      print tau_mid_ns
    else
      let tau_high_ns = (tp - 30.01n)*1e9
      let tau_low_ns = (tn - 30.01n)*1e9
      print tau_high_ns tau_low_ns
    end
  end
end
.endc
.end
