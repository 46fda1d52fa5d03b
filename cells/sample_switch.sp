* Top-plate sampling switch, hv transmission gate
.subckt sample_switch in out on onb vdda vss

* nmos gate through 33 kohm of rppd
* A slow gate fall near turn-off sends most of the channel charge back into the
* low-impedance input, so less of it, and less of its input dependence, stays on
* the top plate. Over +-0.8 V the sampled slope is +0.25% at tt and +0.44% at
* ff_cold with a fast edge, and 0.00% and -0.16% through this resistor.
* The gate is within 0.4 V of the lowest input 2.8 to 3.0 ns after on falls, and
* the level shifter holds the preamp enable back until 1 ns after that.
XRG on gate vss rppd w=0.5u l=64u

* nmos: tracking tau at mid-scale from a 10 mV step, with the array, wiring and
* preamp as load, is 1.07 ns at tt, 1.14 ns at ss_cold, 1.95 ns at ss_hot and
* 0.67 ns at ff_cold.
* Two fingers share one drain on out, which keeps its junction small.
* L 0.6u because the gate swings to the full vdda rail.
* The kit model fills in as/ad for ng=2.
XN out gate in vss sg13_hv_nmos w=15.5u l=0.6u ng=2

* pmos: with its well at vdda it barely conducts over the 0 to 0.9 V input,
* so it is kept small to add little junction capacitance on out.
XP out onb in vdda sg13_hv_pmos w=1u l=0.5u

.ends sample_switch
