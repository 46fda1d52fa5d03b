* Top-plate sampling switch, hv transmission gate
.subckt sample_switch in out on onb vdda vss

* nmos: tracking tau into 4.6 pF at mid-scale is 0.74 ns at ss_cold and
* 1.43 ns at ss_hot, the slowest corner (about 310 ohm there).
* Two fingers share one drain on out, 6 fF with the pmos when off.
* L 0.6u because the gate swings to the full vdda rail.
* The kit model fills in as/ad for ng=2 (ad 2.28 pm2 on out, checked with show).
XN out on in vss sg13_hv_nmos w=12u l=0.6u ng=2

* pmos: with its well at vdda it barely conducts over the 0 to 0.9 V input,
* so it is kept small to add little junction capacitance on out.
XP out onb in vdda sg13_hv_pmos w=1u l=0.5u

.ends sample_switch
