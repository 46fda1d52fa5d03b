model_reference: the reference at each strobe of one conversion
.include $ROOT/cells/ref_buffer.sp
.include $ROOT/benches/sources.sp

.param tclk = {1/24e6}
* first strobe, and the DAC's step after each decision
.param tmsb = 60n
.param tdac = 2n

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias, ipre returned through a diode as in the preamp
xbias ibuf iboost ipre vdda 0 bias_gen
xpre ipre ipre vdda vdda sg13_hv_pmos w=4u l=1u

* 0.9 V reference through the datasheet's largest source impedance, into the IP's own input network
vsrc src 0 0.9
xrsrc src vin ref_source
xin vin 0 ref_input

* buffer and its load, the arrays as the top level wires them
.include $ROOT/top/ampsar.sp
xbuf vin vref ibuf iboost vdda 0 ref_buffer
xdec vref 0 ref_decap
xsidep topp dp8 0 dp6 0 dp4 0 dp2 0 dp0 vref vdd vdda 0 dac_side
xsiden topn 0 dn7 0 dn5 0 dn3 0 dn1 0 vref vdd vdda 0 dac_side

* sampling switches on the common mode, opened 30 ns before the first strobe
vsample sample_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
xrsample sample_src sample 0 rppd w=0.5u l=4u
xls sample on onb vdd vdda 0 level_shifter
vcm cm_src 0 0.45
xrcm cm_src cm input_source
xswp cm topp on onb vdda 0 sample_switch
xswn cm topn on onb vdda 0 sample_switch

* The decisions alternate, as near mid-scale, so each step raises one capacitor on the
* side opposite to the last. Every bit's step draws about the same charge whatever the code.
vd8 s8 0 pwl(0 0 {tmsb+tdac} 0 {tmsb+tdac+0.2n} {vdd})
vd7 s7 0 pwl(0 0 {tmsb+tclk+tdac} 0 {tmsb+tclk+tdac+0.2n} {vdd})
vd6 s6 0 pwl(0 0 {tmsb+2*tclk+tdac} 0 {tmsb+2*tclk+tdac+0.2n} {vdd})
vd5 s5 0 pwl(0 0 {tmsb+3*tclk+tdac} 0 {tmsb+3*tclk+tdac+0.2n} {vdd})
vd4 s4 0 pwl(0 0 {tmsb+4*tclk+tdac} 0 {tmsb+4*tclk+tdac+0.2n} {vdd})
vd3 s3 0 pwl(0 0 {tmsb+5*tclk+tdac} 0 {tmsb+5*tclk+tdac+0.2n} {vdd})
vd2 s2 0 pwl(0 0 {tmsb+6*tclk+tdac} 0 {tmsb+6*tclk+tdac+0.2n} {vdd})
vd1 s1 0 pwl(0 0 {tmsb+7*tclk+tdac} 0 {tmsb+7*tclk+tdac+0.2n} {vdd})
vd0 s0 0 pwl(0 0 {tmsb+8*tclk+tdac} 0 {tmsb+8*tclk+tdac+0.2n} {vdd})
xrd8 s8 dp8 0 rppd w=0.5u l=4u
xrd7 s7 dn7 0 rppd w=0.5u l=4u
xrd6 s6 dp6 0 rppd w=0.5u l=4u
xrd5 s5 dn5 0 rppd w=0.5u l=4u
xrd4 s4 dp4 0 rppd w=0.5u l=4u
xrd3 s3 dn3 0 rppd w=0.5u l=4u
xrd2 s2 dp2 0 rppd w=0.5u l=4u
xrd1 s1 dn1 0 rppd w=0.5u l=4u
xrd0 s0 dp0 0 rppd w=0.5u l=4u

* Newton's start, near the typical point; the pmos side follows vdda
.nodeset v(xbuf.xloops.gn1)=1.25 v(xbuf.xloops.gn2)=1.28 v(xbuf.xloops.gp1)={vdda-2.1}
+ v(xbuf.xloops.gp2)={vdda-2.1} v(xbuf.xloops.xota.mirror)={vdda-1.22} v(xbuf.xloops.xota.tail)=1.99
+ v(xbuf.xloops.xota.nsink)=0.76 v(xbuf.xloops.nboost)=0.89 v(xbuf.xloops.xboostp1.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp1.cb)={vdda-1.65} v(xbuf.xloops.xboostp2.ca)={vdda-1.21}
+ v(xbuf.xloops.xboostp2.cb)={vdda-1.65} v(xls.dly2)={vdda}

.control
save vref vin on
tran 0.5n 480n
meas tran v_switch find v(on) at=25n
if v_switch < @vdda[dc] - 0.1
  echo "error: switch gate at $&v_switch V while tracking"
end

* the reference input, then the reference at each of the ten strobes
meas tran input_at find v(vin) at=59n
let vref_input = input_at
print vref_input
let tclk = 1/24e6
foreach strobe 0 1 2 3 4 5 6 7 8 9
  let t_strobe = 60n + $strobe*tclk
  meas tran vref_at find v(vref) at=$&t_strobe
  let vref_strobe = vref_at
  print vref_strobe
end
.endc
.end
