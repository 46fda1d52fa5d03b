* comparator preamplifier, PMOS input, cascoded, tail switched by en
.subckt preamp inp inn outp outn en ibias vdda vss

* tail, 60 uA from 10 uA on ibias
xpb ibias ibias vdda vdda sg13_hv_pmos w=8u l=2u     $ 1.25 uA/um, long L for the mirror
xt1 ts ibias vdda vdda sg13_hv_pmos w=12u l=2u
xt2 ts ibias vdda vdda sg13_hv_pmos w=12u l=2u
xt3 ts ibias vdda vdda sg13_hv_pmos w=12u l=2u
xt4 ts ibias vdda vdda sg13_hv_pmos w=12u l=2u

* tail switch, on while en is high
xsw cs enb ts vdda sg13_hv_pmos w=8u l=0.5u
xie1 enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xie2 enb en vss vss sg13_hv_nmos w=0.5u l=0.6u

* input pair in its own n-well
xm1 dp inp cs cs sg13_hv_pmos w=22u l=0.5u           $ 11 um2 for 1.4 mV sigma, about 37 fF Cgs
xm2 dn inn cs cs sg13_hv_pmos w=22u l=0.5u

* cascodes, each in its own n-well
* A well at the source keeps the cascode's |Vth| equal to the pair's, so with vgc under
* about 0.3 V the pair stays saturated down to 0.45 V input common mode.
xc1 outn vgc dp dp sg13_hv_pmos w=22u l=0.5u
xc2 outp vgc dn dn sg13_hv_pmos w=22u l=0.5u
xgb vgc ibias vdda vdda sg13_hv_pmos w=4u l=2u       $ 5 uA
xrg vgc vss vss rppd w=0.5u l=50u                    $ 26 kohm, vgc 0.13 V at tt

* loads, common mode set by the sinks' Vgs through the midpoint
xn1 outn cm vss vss sg13_hv_nmos w=20u l=1u          $ outputs 0.78 V at tt, 0.86 V at ss_cold
xn2 outp cm vss vss sg13_hv_nmos w=20u l=1u
xr1 outp cm vss rppd w=0.5u l=100u                   $ 52 kohm, differential gain about 10
xr2 outn cm vss rppd w=0.5u l=100u
.ends preamp
