bias_startup: bias_gen with its consumers and the latch, powered up in five ways
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp

* case settings, changed by alterparam before each run
.param tvdda = 0.1u
.param tvdd = 0.1u
.param rampa = 1u
.param rampd = 1u
.param clamped = 0
.param nudge = 0

* supplies through rsil
vvdda sa 0 pwl(0 0 {tvdda} 0 {tvdda+rampa} {vdda})
xra sa vdda 0 rsil w=2u l=3u
vvdd sd 0 pwl(0 0 {tvdd} 0 {tvdd+rampd} {vdd})
xrd sd vdd 0 rsil w=2u l=3u

* bias generator, with 0 V sources as ammeters on its outputs
xbias ibuf iboost ipre vdda 0 bias_gen
vm1 ibuf_l ibuf 0
vm2 ipre_l ipre 0
vm3 iboost_l iboost 0

* reference buffer from 0.9 V through the datasheet's largest source impedance
* The reference is taken to be up before either supply, so vin sits at 0.9 V throughout.
vref_src rs 0 0.9
xrv rs vin ref_source
xin vin 0 ref_input
xbuf vin vref ibuf_l iboost_l vdda 0 ref_buffer
xdec vref 0 ref_decap

* preamp inputs at full scale
* With vdd still down the level shifter may come up with the tail in the pair, and then
* a full-scale input puts the whole tail into one output, the highest that output goes.
vinp_src ps 0 0.9
vinn_src ns 0 0
xrp ps inp input_source
xrn ns inn input_source

* comparator and its enable, tracking once vdd is up
xls vdd on onb vdd vdda 0 level_shifter
xpre inp inn pre_p pre_n onb ipre_l vdda 0 preamp
xlat pre_p pre_n comp_clk decide_p decide_n vdd 0 latch

* With vdd down the shifter's input stage is off and its latch comes up either way as
* vdda rises. The vdda-first cases take 5 uA from its hi node (preamp enabled) or put
* 5 uA into it (tracking) during the first half of the ramp, so each state is run.
inudge xls.hi 0 pwl(0 0 {tvdda} {nudge} {tvdda+rampa/2} {nudge} {tvdda+rampa/2+10n} 0)

* latch clock driver as in the top level, held low as in reset
xpc1 comp_clk_b 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc1 comp_clk_b 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpc2 comp_clk comp_clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xnc2 comp_clk comp_clk_b 0 0 sg13_lv_nmos w=2u l=0.13u

* the top level's wire estimates on these nets
xw_vref vref 0 cparasitic c=60f
xw_on on 0 cparasitic c=30f
xw_onb onb 0 cparasitic c=40f
xw_comp_clk comp_clk 0 cparasitic c=15f
xw_decide_p decide_p 0 cparasitic c=5f
xw_decide_n decide_n 0 cparasitic c=5f
xw_pre_p pre_p 0 cparasitic c=3f
xw_pre_n pre_n 0 cparasitic c=3f
xw_ibuf ibuf_l 0 cparasitic c=20f
xw_iboost iboost_l 0 cparasitic c=20f

* zero-current state
* With clamped = 1 the clamps hold both cores off until 1 us and then let go. With clamped = 0
* their gates sit beyond their sources from the start, so they stay off.
vhold hs 0 pwl(0 {clamped*vdda} 1u {clamped*vdda} 1.01u 0)
vholdb hbs 0 pwl(0 {(1-clamped)*vdda} 1u {(1-clamped)*vdda} 1.01u {vdda})
xrh hs hold 0 rppd w=0.5u l=10u
xrhb hbs holdb 0 rppd w=0.5u l=10u
xcl1 xbias.ng hold 0 0 sg13_hv_nmos w=1u l=0.6u
xcl2 xbias.vx hold 0 0 sg13_hv_nmos w=1u l=0.6u
xcl3 xbias.pg holdb vdda vdda sg13_hv_pmos w=1u l=0.5u
xcl4 xbias.qg holdb vdda vdda sg13_hv_pmos w=1u l=0.5u

.control
define max2(x, y) (x + y + abs(x - y))/2
define min2(x, y) (x + y - abs(x - y))/2
define spread3(x, y, z) max2(max2(x, y), z) - min2(min2(x, y), z)
define spread4(w, x, y, z) max2(max2(w, x), max2(y, z)) - min2(min2(w, x), min2(y, z))

* cases
* 0: both supplies ramped together in 1 us.
* 1: the zero state, both supplies full within 10 ns while the clamps hold the cores off
*    until 1 us.
* 2 and 3: vdda ramped in 1 us, vdd 4 us later in 10 ns, the level shifter coming up
*    tracking (2) and with the preamp enabled (3).
* 4: vdd ramped in 1 us, vdda 4 us later in 10 ns.
* In 2 to 4 the generator settles within 2 us of its supply and the preamp tail follows
* within 1.5 us, so the later supply meets a settled domain. The later edge is the fast
* one because it kicks hardest into that domain: at ss_cold a preamp output peaked at
* 1.18 V with vdd in 10 ns against 1.14 V with vdd in 1 us. Settling counts from the
* later supply's full value.
compose case_tvdda values 0.1u 0.1u 0.1u 0.1u 4.1u
compose case_tvdd values 0.1u 0.1u 4.1u 4.1u 0.1u
compose case_rampa values 1u 10n 1u 1u 10n
compose case_rampd values 1u 10n 10n 10n 1u
compose case_clamped values 0 1 0 0 0
compose case_nudge values 0 0 (-5u) 5u 0
compose case_enabled values 0 0 0 1 0
compose case_start values 1.1u 1.01u 4.11u 4.11u 4.11u

* largest time step
* 50 ns moves settle_us by under 0.01 us and the peaks by under 1 mV against 5 ns at tt.
* Case 3 takes 10 ns, because with 20 to 50 ns the shifter's flip as vdd arrives stopped
* ngspice with a time step too small at tt, ss_hot and ff_cold.
compose case_tmax values 50n 50n 50n 10n 50n
let k = 0
while k < 5
  let tva = case_tvdda[k]
  let tvd = case_tvdd[k]
  let ra = case_rampa[k]
  let rd = case_rampd[k]
  let cl = case_clamped[k]
  let nd = case_nudge[k]
  let want = case_enabled[k]
  let start = case_start[k]
  let tmax = case_tmax[k]
  alterparam tvdda = $&tva
  alterparam tvdd = $&tvd
  alterparam rampa = $&ra
  alterparam rampd = $&rd
  alterparam clamped = $&cl
  alterparam nudge = $&nd
  reset

* The device probes must be saved again after each reset, or they read the last point only.
  save i(vm1) i(vm2) i(vm3)
+ @n.xbias.xs4.nsg13_hv_nmos[ids] @n.xbias.xs5.nsg13_hv_nmos[ids] @n.xbias.xs1.nsg13_hv_pmos[ids]
+ v(vdd) v(vref) v(pre_p) v(pre_n) v(comp_clk) v(comp_clk_b) v(decide_p) v(decide_n)
+ v(xlat.tail) v(xlat.xp) v(xlat.xn) v(xlat.dp) v(xlat.dn) v(xls.inb) v(onb)
  tran 5n 20u 0 $&tmax

* final values from the last 2 us
  meas tran f1 avg i(vm1) from=18u to=20u
  meas tran f2 avg i(vm2) from=18u to=20u
  meas tran f3 avg i(vm3) from=18u to=20u
  let e1 = abs(i(vm1)/f1 - 1)
  let e2 = abs(i(vm2)/f2 - 1)
  let e3 = abs(i(vm3)/f3 - 1)
  let err = max2(max2(e1, e2), e3)

* last exit from the 2% band, counted from the later supply's full value
* In the zero state it counts from the clamps' release. A current already inside the band
* at that moment counts as settled then.
  meas tran tout when err=0.02 cross=last
  let settle = max2((tout - start)*1e6, 0)

* A core that never started settles quickly to nothing, so the final currents must be real
  let smallest = min2(f2, f3)
  if smallest > 1u
    echo "settle_us = $&settle"
  else
    echo "error: case $&k, a bias output ends below 1 uA, the generator did not start"
  end

* injector current once started, against one core branch (half of ipre)
* A probe on a device that is missing reads zero, so each injector must be seen conducting first.
  meas tran p4 max @n.xbias.xs4.nsg13_hv_nmos[ids] from=0 to=20u
  meas tran p5 max @n.xbias.xs5.nsg13_hv_nmos[ids] from=0 to=20u
  meas tran j4 avg @n.xbias.xs4.nsg13_hv_nmos[ids] from=18u to=20u
  meas tran j5 avg @n.xbias.xs5.nsg13_hv_nmos[ids] from=18u to=20u
  meas tran jsense avg @n.xbias.xs1.nsg13_hv_pmos[ids] from=18u to=20u
  let seen = min2(p4, p5)
  if seen > 1e-7
    let leak = 100*(abs(j4) + abs(j5))/(f2/2)
    echo "startup_leak_pct = $&leak"
    let sense = abs(jsense)*1e6
    echo "startup_sense_ua = $&sense"
  else
    echo "error: case $&k, no injector current seen during start-up"
  end

* largest voltage across any lv terminal pair, by group
* Each device's figure is its highest terminal less its lowest at every instant. The DAC
* drivers are not in this bench, and their lv pull-downs see at most vref against ground.
  let gnd = 0*v(vdd)
  let in1 = spread4(v(xlat.xp), v(pre_p), v(xlat.tail), gnd)
  let in2 = spread4(v(xlat.xn), v(pre_n), v(xlat.tail), gnd)
  let clamp = abs(v(pre_p) - v(pre_n))
  let pre = max2(max2(in1, in2), clamp)
  let ltail = spread3(v(xlat.tail), v(comp_clk), gnd)
  let ln1 = spread4(v(xlat.dp), v(xlat.dn), v(xlat.xp), gnd)
  let ln2 = spread4(v(xlat.dp), v(xlat.dn), v(xlat.xn), gnd)
  let lp = spread3(v(xlat.dp), v(xlat.dn), v(vdd))
  let lr1 = max2(spread3(v(xlat.dp), v(comp_clk), v(vdd)), spread3(v(xlat.dn), v(comp_clk), v(vdd)))
  let lr2 = max2(spread3(v(xlat.xp), v(comp_clk), v(vdd)), spread3(v(xlat.xn), v(comp_clk), v(vdd)))
  let lv1 = max2(spread3(v(decide_p), v(xlat.dp), v(vdd)), spread3(v(decide_p), v(xlat.dp), gnd))
  let lv2 = max2(spread3(v(decide_n), v(xlat.dn), v(vdd)), spread3(v(decide_n), v(xlat.dn), gnd))
  let lcore = max2(max2(ltail, ln1), max2(ln2, lp))
  let lrest = max2(max2(lr1, lr2), max2(lv1, lv2))
  let latch = max2(lcore, lrest)
  let shifter = spread3(v(xls.inb), v(vdd), gnd)
  let dfirst = spread3(v(comp_clk_b), v(vdd), gnd)
  let dsecond = max2(spread3(v(comp_clk), v(comp_clk_b), v(vdd)), spread3(v(comp_clk), v(comp_clk_b), gnd))
  let driver = max2(dfirst, dsecond)
  meas tran pk_pre max pre from=0 to=20u
  meas tran pk_latch max latch from=0 to=20u
  meas tran pk_shifter max shifter from=0 to=20u
  meas tran pk_driver max driver from=0 to=20u
  meas tran pk_vref max v(vref) from=0 to=20u
  let outs = max2(v(pre_p), v(pre_n))
  meas tran pk_outs max outs from=0 to=20u

* preamp enable before vdd is up, as the case intends
  meas tran enable find v(onb) at=4u
  let state = enable gt 1
  let wrong = abs(state - want)
  if wrong > 0.5
    echo "error: case $&k, the level shifter came up in the other state"
  end
  let peak = max2(max2(pk_pre, pk_latch), max2(pk_shifter, pk_driver))
  let peak = max2(peak, pk_vref)
  echo "case $&k preamp enable at 4 us $&enable V, lv peaks in V, preamp outputs $&pk_outs to ground, latch inputs and clamp $&pk_pre, latch $&pk_latch, level shifter $&pk_shifter, clock driver $&pk_driver, vref $&pk_vref"
  echo "lv_peak_v = $&peak"

  let k = k + 1
end
.endc
.end
