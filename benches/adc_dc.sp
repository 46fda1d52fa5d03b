ampsar converter on eight DC inputs, from ramped supplies
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp
.include $ROOT/top/ampsar.sp

.param tclk = {1/24e6}
.param tramp = 1u
.param trelease = 3u
.param tconv = {12*tclk}

* the eight differential inputs, mid-scale among them, each held for one conversion
.param vd0 = -0.80
.param vd1 = -0.55
.param vd2 = -0.30
.param vd3 = -0.10
.param vd4 = 0
.param vd5 = 0.20
.param vd6 = 0.45
.param vd7 = 0.75
.param tedge = 20n
.param tchange = {trelease + tconv/2}

* supplies, ramped, through about 2 ohm of rsil
Vvdda vdda_src 0 PWL(0 0 {tramp} {vdda})
XRvdda vdda_src vdda 0 rsil w=10u l=2u
Vvdd vdd_src 0 PWL(0 0 {tramp} {vdd})
XRvdd vdd_src vdd 0 rsil w=10u l=2u

* reference through the datasheet's largest source impedance
Vref ref_src 0 PWL(0 0 {tramp} 0.9)
XRref ref_src vref_in ref_source

* inputs through about 200 ohm of rppd, the new value set mid-conversion
Vinp inp_src 0 PWL(0 {0.45+vd0/2}
+ {tchange} {0.45+vd0/2} {tchange+tedge} {0.45+vd1/2}
+ {tchange+tconv} {0.45+vd1/2} {tchange+tconv+tedge} {0.45+vd2/2}
+ {tchange+2*tconv} {0.45+vd2/2} {tchange+2*tconv+tedge} {0.45+vd3/2}
+ {tchange+3*tconv} {0.45+vd3/2} {tchange+3*tconv+tedge} {0.45+vd4/2}
+ {tchange+4*tconv} {0.45+vd4/2} {tchange+4*tconv+tedge} {0.45+vd5/2}
+ {tchange+5*tconv} {0.45+vd5/2} {tchange+5*tconv+tedge} {0.45+vd6/2}
+ {tchange+6*tconv} {0.45+vd6/2} {tchange+6*tconv+tedge} {0.45+vd7/2})
Vinn inn_src 0 PWL(0 {0.45-vd0/2}
+ {tchange} {0.45-vd0/2} {tchange+tedge} {0.45-vd1/2}
+ {tchange+tconv} {0.45-vd1/2} {tchange+tconv+tedge} {0.45-vd2/2}
+ {tchange+2*tconv} {0.45-vd2/2} {tchange+2*tconv+tedge} {0.45-vd3/2}
+ {tchange+3*tconv} {0.45-vd3/2} {tchange+3*tconv+tedge} {0.45-vd4/2}
+ {tchange+4*tconv} {0.45-vd4/2} {tchange+4*tconv+tedge} {0.45-vd5/2}
+ {tchange+5*tconv} {0.45-vd5/2} {tchange+5*tconv+tedge} {0.45-vd6/2}
+ {tchange+6*tconv} {0.45-vd6/2} {tchange+6*tconv+tedge} {0.45-vd7/2})
XRinp inp_src vinp input_source
XRinn inn_src vinn input_source

* 24 MHz clock with 0.5 ns edges, starting once vdd is up; reset held until the bias has started
Vclk clk_src 0 PULSE(0 {vdd} {tramp} 0.5n 0.5n {tclk/2-0.5n} {tclk})
XRclk clk_src clk 0 rppd w=1u l=0.2u
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+0.5n} {vdd})
XRrst rst_src rst_n 0 rppd w=1u l=0.2u

XDUT vinp vinn vref_in clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd vdda 0 ampsar

* the next stage on each output
.subckt out_load in vdd
XP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends out_load
XL9 d9 vdd out_load
XL8 d8 vdd out_load
XL7 d7 vdd out_load
XL6 d6 vdd out_load
XL5 d5 vdd out_load
XL4 d4 vdd out_load
XL3 d3 vdd out_load
XL2 d2 vdd out_load
XL1 d1 vdd out_load
XL0 d0 vdd out_load
XLV valid vdd out_load

.control
save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(inp_src) v(inn_src) v(xdut.sample) v(vdd) v(vdd_src) v(vdda_src) i(vvdd) i(vvdda)
+ v(xdut.vref) v(xdut.pre_p) v(xdut.pre_n)

* reset is released at 3 us; eight conversions of 500 ns follow
tran 0.2n 7.1u
meas tran vdd_set find v(vdd_src) at=7u
meas tran vdda_set find v(vdda_src) at=7u
let half = vdd_set/2

* codes: the k-th sampling instant after reset, then the first valid after it
let inputs = vector(8)
let codes = vector(8)
let missing = 0
let k = 0
while k < 8
  let count = k + 1
  let tsample = -1
  let tvalid = -1
  let vplus = -1
  let vminus = -1
  meas tran tsample when v(xdut.sample)=half fall=$&count from=3u
  meas tran vplus find v(inp_src) at=$&tsample
  meas tran vminus find v(inn_src) at=$&tsample
  meas tran tvalid when v(valid)=half rise=1 from=$&tsample
  if tsample < 0 | tvalid < 0 | vplus < 0 | vminus < 0
    let missing = missing + 1
  end
  let tread = tvalid + 5n
  let code = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    let level = -1
    meas tran level find v($bit) at=$&tread
    if level < 0
      let missing = missing + 1
    end
    if level > half
      let code = code + weight
    end
    let weight = weight/2
  end
  let inputs[k] = vplus - vminus
  let codes[k] = code
  echo "code = $&code"
  let k = k + 1
end
* A failed measure keeps its old value, so a run with one writes no record
* and the figures of the codes are not printed.
* The record goes through a plot of its own, because wrdata pads a vector
* to the length of its plot's time scale.
if missing = 0
  set tranplot = $curplot
  setplot new
  let inputs = {$tranplot}.inputs
  let codes = {$tranplot}.codes
  wrdata adc_dc_codes.txt inputs codes
  setplot $tranplot
else
  echo "adc_dc: $&missing measures failed, no record written"
end

* power over the eight conversions, both supplies
meas tran ivdd avg i(vvdd) from=3u to=7u
meas tran ivdda avg i(vvdda) from=3u to=7u
let power = -(ivdd*vdd_set + ivdda*vdda_set)*1e3
echo "power_mw = $&power"

* largest voltage on a net that reaches lv devices, from power-up on
meas tran peak_vdd max v(vdd)
meas tran peak_vref max v(xdut.vref)
meas tran peak_pre_p max v(xdut.pre_p)
meas tran peak_pre_n max v(xdut.pre_n)
let peak = peak_vdd
if peak_vref > peak
  let peak = peak_vref
end
if peak_pre_p > peak
  let peak = peak_pre_p
end
if peak_pre_n > peak
  let peak = peak_pre_n
end
echo "lv_peak_v = $&peak"
.endc
.end
