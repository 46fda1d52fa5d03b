power_split: each block's supply current over two conversions near mid-scale
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp
* the top level's body, flattened by the bench's command so that each block is an instance here
.include ampsar_flat.sp

.param tclk = {1/24e6}
.param tramp = 1u
.param trelease = 2u
.param vd = 0.2

* supplies through about 2 ohm of rsil
Vvdda vdda_src 0 PWL(0 0 {tramp} {vdda})
XRvdda vdda_src vdda 0 rsil w=10u l=2u
Vvdd vdd_src 0 PWL(0 0 {tramp} {vdd})
XRvdd vdd_src vdd 0 rsil w=10u l=2u
XRvss vss 0 0 rsil w=10u l=2u

* reference, inputs, clock and reset as in adc_dc
Vref ref_src 0 PWL(0 0 {tramp} 0.9)
XRref ref_src vref_in ref_source
Vinp inp_src 0 {0.45+vd/2}
Vinn inn_src 0 {0.45-vd/2}
XRinp inp_src vinp input_source
XRinn inn_src vinn input_source
Vclk clk_src 0 PULSE(0 {vdd} {tramp} 0.5n 0.5n {tclk/2-0.5n} {tclk})
XRclk clk_src clk 0 rppd w=1u l=0.2u
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+0.5n} {vdd})
XRrst rst_src rst_n 0 rppd w=1u l=0.2u

* Each block's supply pins, by position: this ngspice takes no port names here. It names
* each current after the net at the pin, as xbuf:vdda#branch.
.probe i(xbuf,5) i(xpre,7) i(xbias,4) i(xls,5) i(xls,4) i(xswp,5) i(xswn,5)
+ i(xlat,6) i(xsidep,12) i(xsiden,12) i(xsidep,13) i(xsiden,13)

.control
tran 0.2n 3.1u
let from = 2.1u
let to = 3.1u
meas tran supply_vdda avg i(vvdda) from=$&from to=$&to
meas tran supply_vdd avg i(vvdd) from=$&from to=$&to
meas tran buffer avg xbuf:vdda#branch from=$&from to=$&to
meas tran preamp avg xpre:vdda#branch from=$&from to=$&to
meas tran bias avg xbias:vdda#branch from=$&from to=$&to
meas tran shifter_high avg xls:vdda#branch from=$&from to=$&to
meas tran shifter_low avg xls:vdd#branch from=$&from to=$&to
meas tran switch_p avg xswp:vdda#branch from=$&from to=$&to
meas tran switch_n avg xswn:vdda#branch from=$&from to=$&to
meas tran latch avg xlat:vdd#branch from=$&from to=$&to
meas tran drivers_p avg xsidep:vdd#branch from=$&from to=$&to
meas tran drivers_n avg xsiden:vdd#branch from=$&from to=$&to
meas tran drivers_high_p avg xsidep:vdda#branch from=$&from to=$&to
meas tran drivers_high_n avg xsiden:vdda#branch from=$&from to=$&to
meas tran vdda_v find v(vdda_src) at=3u
meas tran vdd_v find v(vdd_src) at=3u
let total_mw = -(supply_vdda*vdda_v + supply_vdd*vdd_v)*1e3
let buffer_mw = buffer*vdda_v*1e3
let preamp_mw = preamp*vdda_v*1e3
let bias_mw = bias*vdda_v*1e3
let shifter_mw = (shifter_high*vdda_v + shifter_low*vdd_v)*1e3
let switches_mw = (switch_p + switch_n)*vdda_v*1e3
let latch_mw = latch*vdd_v*1e3
let drivers_mw = ((drivers_p + drivers_n)*vdd_v + (drivers_high_p + drivers_high_n)*vdda_v)*1e3
let other_mw = total_mw - buffer_mw - preamp_mw - bias_mw - shifter_mw - switches_mw - latch_mw - drivers_mw
print total_mw buffer_mw preamp_mw bias_mw shifter_mw switches_mw latch_mw drivers_mw other_mw
.endc
.end
