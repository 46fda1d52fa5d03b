model_sampling: what the top plates hold after the sampling edge, at five input levels
.include $ROOT/top/ampsar.sp
.include $ROOT/benches/sources.sp

.param tclk = {1/24e6}
.param ttrack = {2*tclk}
.param tperiod = {4*tclk}

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ibuf and iboost returned through diodes as in the buffer
xbias ibuf iboost ipre vdda 0 bias_gen
xlb1 ibuf ibuf vdda vdda sg13_hv_pmos w=4u l=1u
xlb2 iboost iboost vdda vdda sg13_hv_pmos w=4u l=1u

* Five differential levels from -0.8 to 0.8 V, each tracked for two clocks and then held
* for two. Each level is set 10 ns into its tracking phase, through about 200 ohm.
.param vd0 = -0.8
.param vd1 = -0.4
.param vd2 = 0
.param vd3 = 0.4
.param vd4 = 0.8
vinp inp_src 0 pwl(0 {0.45+vd0/2}
+ {tperiod+10n} {0.45+vd0/2} {tperiod+10.2n} {0.45+vd1/2}
+ {2*tperiod+10n} {0.45+vd1/2} {2*tperiod+10.2n} {0.45+vd2/2}
+ {3*tperiod+10n} {0.45+vd2/2} {3*tperiod+10.2n} {0.45+vd3/2}
+ {4*tperiod+10n} {0.45+vd3/2} {4*tperiod+10.2n} {0.45+vd4/2})
vinn inn_src 0 pwl(0 {0.45-vd0/2}
+ {tperiod+10n} {0.45-vd0/2} {tperiod+10.2n} {0.45-vd1/2}
+ {2*tperiod+10n} {0.45-vd1/2} {2*tperiod+10.2n} {0.45-vd2/2}
+ {3*tperiod+10n} {0.45-vd2/2} {3*tperiod+10.2n} {0.45-vd3/2}
+ {4*tperiod+10n} {0.45-vd3/2} {4*tperiod+10.2n} {0.45-vd4/2})
xrinp inp_src inp input_source
xrinn inn_src inn input_source

* sample high while tracking, with 0.5 ns edges as from the logic's buffer
vsample sample_src 0 pulse({vdd} 0 {ttrack} 0.5n 0.5n {tperiod-ttrack-0.5n} {tperiod})
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
xswp inp top_p on onb vdda 0 sample_switch
xswn inn top_n on onb vdda 0 sample_switch

* arrays with every bottom plate low, as while tracking and before the MSB step
vvref vref_src 0 0.9
xrvref vref_src vref 0 rsil w=10u l=2u
xsidep top_p 0 0 0 0 0 0 0 0 0 vref vdd vdda 0 dac_side
xsiden top_n 0 0 0 0 0 0 0 0 0 vref vdd vdda 0 dac_side

* The preamp's tail stays off. Once the switches open, each top plate keeps its charge, and the
* pair's gate charge in any later state follows from the plate's capacitance, which model_dac
* reads with the pair on and balanced as near the last decisions. Held with the tail on, the
* plates would also carry the gate charge of a pair unbalanced by the input, which is gone by
* the decisions that set the code.
ven sen 0 0
xren sen en 0 rppd w=1u l=4u
xpre top_p top_n pre_p pre_n en ipre vdda 0 preamp
vclk sclk 0 0
xrclk sclk clk 0 rppd w=1u l=4u
xlat pre_p pre_n clk outp outn vdd 0 latch

.nodeset v(xpre.ts)=1.72

.control
save top_p top_n inp inn sample
tran 0.1n 835n
let half = @vdd[dc]/2
let period = 4/24e6
foreach k 1 2 3 4 5
  * the k-th sampling edge, and the plates read 75 ns after it against the held input
  meas tran t_sample when v(sample)=half fall=$k
  let t_read = t_sample + 75n
  meas tran held_p find v(top_p) at=$&t_read
  meas tran held_n find v(top_n) at=$&t_read
  meas tran input_p find v(inp) at=$&t_sample
  meas tran input_n find v(inn) at=$&t_sample
  let level_p = input_p
  let level_n = input_n
  let error_p = held_p - input_p
  let error_n = held_n - input_n
  print level_p error_p level_n error_n
end
.endc
.end
