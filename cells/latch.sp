* StrongARM latch with an SR latch behind it
.subckt latch inp inn clk outp outn vdd vss

* StrongARM, evaluates while clk is high
xt tail clk vss vss sg13_lv_nmos w=4u l=0.13u
xi1 xp inp tail vss sg13_lv_nmos w=4u l=0.5u         $ 2 um2, adds about 0.4 mV sigma at the preamp input
xi2 xn inn tail vss sg13_lv_nmos w=4u l=0.5u
xn1 dp dn xp vss sg13_lv_nmos w=2u l=0.26u
xn2 dn dp xn vss sg13_lv_nmos w=2u l=0.26u
xp1 dp dn vdd vdd sg13_lv_pmos w=2u l=0.26u
xp2 dn dp vdd vdd sg13_lv_pmos w=2u l=0.26u

* reset
xr1 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr3 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* buffers
* Inverters between the StrongARM and the SR latch give dp and dn the same load in every
* state. A NAND latch hung on them directly loaded them according to its held state, which
* put more than 5 mV of offset at the latch input.
xv1 dpb dp vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2 dpb dp vss vss sg13_lv_nmos w=0.5u l=0.13u
xv3 dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4 dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR latch, NOR
xa1 sa dnb vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2 outp outn sa vdd sg13_lv_pmos w=2u l=0.13u
xa3 outp dnb vss vss sg13_lv_nmos w=0.5u l=0.13u
xa4 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 sb dpb vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2 outn outp sb vdd sg13_lv_pmos w=2u l=0.13u
xb3 outn dpb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends latch
