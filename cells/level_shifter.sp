* Core-supply logic to vdda, for the sampling switches and the preamp enable
.subckt level_shifter in out outb vdd vdda vss

* input complement on vdd
XPI inb in vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled latch
* The pull-downs see only vdd on their gates, so the pmos loads are long and
* narrow. At ss, 1.08 V, -40 C a pull-down sinks 150 uA against 14 uA from
* the pmos (11 times), and still 7 times with vdda at 3.63 V.
XNA lo in vss vss sg13_hv_nmos w=10u l=0.6u
XNB hi inb vss vss sg13_hv_nmos w=10u l=0.6u
XPA lo hi vdda vdda sg13_hv_pmos w=0.3u l=2u
XPB hi lo vdda vdda sg13_hv_pmos w=0.3u l=2u

* output drivers
* out is taken from hi, which its pull-down moves fast when in falls, so the
* sampling edge does not wait for a weak pmos. outb follows out through an RC
* delay and three more inverters, so the preamp tail turns on only after the
* switches have opened.
* out drives the two switch nmos gates, outb the two pmos gates and the preamp enable.
XNH hib hi vss vss sg13_hv_nmos w=1u l=0.6u
XPH hib hi vdda vdda sg13_hv_pmos w=2u l=0.5u
XNO out hib vss vss sg13_hv_nmos w=3u l=0.6u
XPO out hib vdda vdda sg13_hv_pmos w=6u l=0.5u
XND1 dly1 out vss vss sg13_hv_nmos w=0.5u l=0.6u
XPD1 dly1 out vdda vdda sg13_hv_pmos w=1u l=0.5u

* enable delay, 54 kohm into 86 fF
* The switch gates fall through their own rppd, so the preamp must wait until
* they are down. outb rises 3.9 ns (ff_cold) to 7.1 ns (ss_hot) after out falls,
* at least 1 ns after the switch gate is within 0.4 V of the lowest input.
XRD dly1 slow vss rppd w=0.5u l=104u
XCD slow vss cap_cmim w=7.5u l=7.5u
XND2 dly2 slow vss vss sg13_hv_nmos w=0.5u l=0.6u
XPD2 dly2 slow vdda vdda sg13_hv_pmos w=1u l=0.5u
XNOB outb dly2 vss vss sg13_hv_nmos w=3u l=0.6u
XPOB outb dly2 vdda vdda sg13_hv_pmos w=6u l=0.5u

.ends level_shifter
