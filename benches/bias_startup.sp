bias_startup: bias_gen and its consumers from a supply ramp and from the zero state at full supplies
.include $ROOT/cells/ref_buffer.sp

* supplies ramped together, 1 us from 0.1 us
vramp sr 0 pwl(0 0 0.1u 0 1.1u {vdda})
xrr sr va 0 rsil w=2u l=3u
vrampd srd 0 pwl(0 0 0.1u 0 1.1u {vdd})
xrrd srd vdda_core 0 rsil w=2u l=3u
xramp ibuf_a iboost_a ipre_a va 0 bias_gen

* full supplies within 10 ns, long before the clamps let go at 1 us
vfull sf 0 pwl(0 0 10n {vdda})
xrf sf vb 0 rsil w=2u l=3u
vfulld sfd 0 pwl(0 0 10n {vdd})
xrfd sfd vddb_core 0 rsil w=2u l=3u
xzero ibuf_b iboost_b ipre_b vb 0 bias_gen

* Consumers: the reference buffer and the preamp, as in the converter while
* reset holds it tracking (sample high, preamp tail steered off the pair).
* The 0 V sources between bias_gen and its consumers are the ammeters.
.subckt bias_consumers ibuf iboost ipre vdda vdd
vref_src rs 0 0.9
xrv rs vin 0 rppd w=1u l=3.8u
xbuf vin vref ibuf iboost vdda 0 ref_buffer
xdec vref 0 ref_decap
vcm cs 0 0.45
xrp cs inp 0 rppd w=2u l=1.5u
xrn cs inn 0 rppd w=2u l=1.5u
xls vdd on onb vdd vdda 0 level_shifter
xpre inp inn outp outn onb ipre vdda 0 preamp
.ends bias_consumers
vma1 ibuf_la ibuf_a 0
vma2 ipre_la ipre_a 0
vma3 iboost_la iboost_a 0
xca ibuf_la iboost_la ipre_la va vdda_core bias_consumers
vmb1 ibuf_lb ibuf_b 0
vmb2 ipre_lb ipre_b 0
vmb3 iboost_lb iboost_b 0
xcb ibuf_lb iboost_lb ipre_lb vb vddb_core bias_consumers

* zero-current state: clamps hold both cores off until 1 us, then release
vhold hs 0 pwl(0 {vdda} 1u {vdda} 1.01u 0)
vholdb hbs 0 pwl(0 0 1u 0 1.01u {vdda})
xrh hs hold 0 rppd w=0.5u l=10u
xrhb hbs holdb 0 rppd w=0.5u l=10u
xcl1 xzero.ng hold 0 0 sg13_hv_nmos w=1u l=0.6u
xcl2 xzero.vx hold 0 0 sg13_hv_nmos w=1u l=0.6u
xcl3 xzero.pg holdb vb vb sg13_hv_pmos w=1u l=0.5u
xcl4 xzero.qg holdb vb vb sg13_hv_pmos w=1u l=0.5u

.control
save i(vma1) i(vma2) i(vma3) i(vmb1) i(vmb2) i(vmb3)
+ @n.xramp.xs4.nsg13_hv_nmos[ids] @n.xramp.xs5.nsg13_hv_nmos[ids] @n.xramp.xs1.nsg13_hv_pmos[ids]
+ @n.xzero.xs4.nsg13_hv_nmos[ids] @n.xzero.xs5.nsg13_hv_nmos[ids]
* Both cases start from supplies at 0 V, so the operating point is the
* zero state; the second case has full supplies within 10 ns while the clamps
* hold its cores off.
tran 5n 20u

* final values from the last 2 us
meas tran fa1 avg i(vma1) from=18u to=20u
meas tran fa2 avg i(vma2) from=18u to=20u
meas tran fa3 avg i(vma3) from=18u to=20u
meas tran fb1 avg i(vmb1) from=18u to=20u
meas tran fb2 avg i(vmb2) from=18u to=20u
meas tran fb3 avg i(vmb3) from=18u to=20u
let ea1 = abs(i(vma1)/fa1 - 1)
let ea2 = abs(i(vma2)/fa2 - 1)
let ea3 = abs(i(vma3)/fa3 - 1)
let eb1 = abs(i(vmb1)/fb1 - 1)
let eb2 = abs(i(vmb2)/fb2 - 1)
let eb3 = abs(i(vmb3)/fb3 - 1)
let ea12 = (ea1 + ea2 + abs(ea1 - ea2))/2
let ea = (ea12 + ea3 + abs(ea12 - ea3))/2
let eb12 = (eb1 + eb2 + abs(eb1 - eb2))/2
let eb = (eb12 + eb3 + abs(eb12 - eb3))/2

* last exit from the 2% band
meas tran ta when ea=0.02 cross=last
meas tran tb when eb=0.02 cross=last
let settle_ramp = (ta - 1.1u)*1e6
let settle_zero = (tb - 1.01u)*1e6

* A core that never started settles quickly to nothing, so the final currents must be real
let smallest = min(min(fa2, fb2), min(fa3, fb3))
if smallest > 1u
  echo "settle_us = $&settle_ramp"
  echo "settle_us = $&settle_zero"
else
  echo "error: a bias output ends below 1 uA, the generator did not start"
end

* injector current once started, against one core branch (half of ipre)
* A probe on a device that is missing reads zero, so each injector must be seen conducting first.
meas tran pa4 max @n.xramp.xs4.nsg13_hv_nmos[ids] from=0 to=20u
meas tran pa5 max @n.xramp.xs5.nsg13_hv_nmos[ids] from=0 to=20u
meas tran pb4 max @n.xzero.xs4.nsg13_hv_nmos[ids] from=0 to=20u
meas tran pb5 max @n.xzero.xs5.nsg13_hv_nmos[ids] from=0 to=20u
meas tran ja4 avg @n.xramp.xs4.nsg13_hv_nmos[ids] from=18u to=20u
meas tran ja5 avg @n.xramp.xs5.nsg13_hv_nmos[ids] from=18u to=20u
meas tran jb4 avg @n.xzero.xs4.nsg13_hv_nmos[ids] from=18u to=20u
meas tran jb5 avg @n.xzero.xs5.nsg13_hv_nmos[ids] from=18u to=20u
meas tran jsense avg @n.xramp.xs1.nsg13_hv_pmos[ids] from=18u to=20u
let seen = min(min(pa4, pa5), min(pb4, pb5))
if seen > 1e-7
  let leak_ramp = 100*(abs(ja4) + abs(ja5))/(fa2/2)
  let leak_zero = 100*(abs(jb4) + abs(jb5))/(fb2/2)
  echo "startup_leak_pct = $&leak_ramp"
  echo "startup_leak_pct = $&leak_zero"
  let sense = abs(jsense)*1e6
  echo "startup_sense_ua = $&sense"
else
  echo "error: no injector current seen during start-up"
end
.endc
.end
