* StrongARM latch, a decision on outp or outn while clk is high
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

* decision outputs, both low in reset
* Equal inverters on dp and dn give the two nodes the same load in every state, and
* the logic holds the decision, so no SR latch loads them.
xv1 outp dp vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2 outp dp vss vss sg13_lv_nmos w=0.5u l=0.13u
xv3 outn dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4 outn dn vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends latch
