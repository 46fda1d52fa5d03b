* Reference buffer: folded cascode in unity feedback, four regulated cascodes
.subckt ref_buffer vin vout ibias iboost vdda vss

* The five 0 V sources are loop-break points for the stability testbenches, which
* inject an AC signal in series there. They are plain wires in the layout.
* as and ad are left to the kit model, which fills them in from w and ng
* (182 um2 on each pair drain in the simulated netlist).

* input bias, 20 uA constant-gm in
xmp_ibias ibias ibias vdda vdda sg13_hv_pmos w=10u l=1u ng=1        $ Vsg 1.0 V, gm/ID 5.3 at L 1, hv_pmos tt
xmp_tail tail ibias vdda vdda sg13_hv_pmos w=150u l=1u ng=6         $ 15 x 20 uA = 300 uA

* input pair
* Weak inversion for gm at the least current: 2.8 mS at tt, gm/ID 18.9
* (17.8 at L 0.5 in the hv_pmos tt table). Bulk at vdda keeps one well for pair and tail.
vloop fb vout dc 0
xmp_in1 f1 vin tail vdda sg13_hv_pmos w=960u l=0.45u ng=24
xmp_in2 f2 fb tail vdda sg13_hv_pmos w=960u l=0.45u ng=24

* folding sinks
* Each sink carries 400 uA, 1.29 to 1.40 times the tail over the corners, so a
* fully steered pair never cuts off a cascode during the MSB step. The sinks sit
* at 0.3 to 0.5 V against 0.76 V on their reference, hence 42 and not 40.
xmp_sinkref nsink ibias vdda vdda sg13_hv_pmos w=5u l=1u ng=1      $ 10 uA
xmn_sinkref nsink nsink vss vss sg13_hv_nmos w=8u l=1u ng=1        $ gm/ID 10 at L 1, Vdsat 0.17 V, hv_nmos tt
xmn_sink1 f1 nsink vss vss sg13_hv_nmos w=336u l=1u ng=16          $ 42 x the reference
xmn_sink2 f2 nsink vss vss sg13_hv_nmos w=336u l=1u ng=16

* nmos cascodes, 250 uA
* At 125 C with bcs resistors they carry 390 uA under a 0.51 V folding node, so
* Vdsat sets the width: 50 um leaves casc2 0.10 V of headroom there. 80 um left
* 0.14 V, but its gate slowed the booster and the MSB step error at ss_hot rose
* from 0.33 to 0.60 mV.
xmn_casc1 mirror gn1 f1 vss sg13_hv_nmos w=50u l=0.5u ng=5         $ gm/ID 9.3, Vdsat 0.20 V, hv_nmos tt
xmn_casc2 vout gn2 f2 vss sg13_hv_nmos w=50u l=0.5u ng=5

* pmos sources and cascodes
* The top pair is a mirror from the left cascode drain. Its Vsg of 1.23 V sits
* above the booster's 0.77 V by the cascode's Vdsat plus 0.14 V.
xmp_top1 x1 mirror vdda vdda sg13_hv_pmos w=50u l=1u ng=5          $ gm/ID 3.3 at L 1, hv_pmos tt
xmp_top2 x2 mirror vdda vdda sg13_hv_pmos w=50u l=1u ng=5
xmp_casc1 mirror gp1 x1 vdda sg13_hv_pmos w=50u l=0.5u ng=5
xmp_casc2 vout gp2 x2 vdda sg13_hv_pmos w=50u l=0.5u ng=5

* booster bias, 10 uA constant-current in
xmp_iboost iboost iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmp_bref nboost iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmn_bref nboost nboost vss vss sg13_hv_nmos w=2.5u l=1u ng=1

* nmos boost loops
* The folding node sits at the booster's Vgs less the follower's Vsg. The
* follower's Vsg falls by about 1.1 mV/K in weak inversion, and the booster's Vgs
* rises with the bias current, which bcs resistors raise by a quarter. Both push
* the node up when hot, to 0.55 V at ss with bcs. A wider booster follows the
* current less and a wider follower lifts the cold end, which holds the node
* between 0.28 and 0.51 V over the sign-off corners and their crossings.
* The follower has its own well on its source.
* The two clamp diodes keep the booster output within about a threshold of its
* input. In normal operation they carry under 0.2% of the booster current.
vboostn1 fg1 f1 dc 0
xmp_fsrc1 sf1 iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmp_fol1 vss fg1 sf1 sf1 sg13_hv_pmos w=70u l=0.5u ng=7            $ gm/ID 18, weak inversion
xmn_boost1 gn1 sf1 vss vss sg13_hv_nmos w=2u l=1.5u ng=1           $ gm/ID 5.1, Vgs 0.99 V, hv_nmos tt
xmp_bload1 gn1 iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmn_clamphi1 gn1 gn1 sf1 vss sg13_hv_nmos w=0.5u l=1u ng=1
xmn_clamplo1 sf1 sf1 gn1 vss sg13_hv_nmos w=0.5u l=1u ng=1

vboostn2 fg2 f2 dc 0
xmp_fsrc2 sf2 iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmp_fol2 vss fg2 sf2 sf2 sg13_hv_pmos w=70u l=0.5u ng=7
xmn_boost2 gn2 sf2 vss vss sg13_hv_nmos w=2u l=1.5u ng=1
xmp_bload2 gn2 iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1
xmn_clamphi2 gn2 gn2 sf2 vss sg13_hv_nmos w=0.5u l=1u ng=1
xmn_clamplo2 sf2 sf2 gn2 vss sg13_hv_nmos w=0.5u l=1u ng=1

* pmos boost loops
* Common-source booster at 10 uA, gm/ID 9.5 at L 0.5 (hv_pmos tt).
* A cut-off cascode lets x rise and the load pull the gate low. The diode
* stack from x stops the gate three thresholds below x instead of at ground.
vboostp1 xg1 x1 dc 0
xmp_boost1 gp1 xg1 vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1
xmn_bload1 gp1 nboost vss vss sg13_hv_nmos w=2.5u l=1u ng=1
xmp_clamp1a c1a c1a x1 x1 sg13_hv_pmos w=0.5u l=1u ng=1
xmp_clamp1b c1b c1b c1a c1a sg13_hv_pmos w=0.5u l=1u ng=1
xmp_clamp1c gp1 gp1 c1b c1b sg13_hv_pmos w=0.5u l=1u ng=1

vboostp2 xg2 x2 dc 0
xmp_boost2 gp2 xg2 vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1
xmn_bload2 gp2 nboost vss vss sg13_hv_nmos w=2.5u l=1u ng=1
xmp_clamp2a c2a c2a x2 x2 sg13_hv_pmos w=0.5u l=1u ng=1
xmp_clamp2b c2b c2b c2a c2a sg13_hv_pmos w=0.5u l=1u ng=1
xmp_clamp2c gp2 gp2 c2b c2b sg13_hv_pmos w=0.5u l=1u ng=1

* From zero, .op needed source stepping at tt, so these hints start Newton near
* the typical point. The solution is still the exact one. At -40 C the full
* testbenches still fall back to a transient .op, which they check.
.nodeset v(vout)=0.9 v(fb)=0.9 v(f1)=0.4 v(f2)=0.4 v(fg1)=0.4 v(fg2)=0.4
+ v(sf1)=1.05 v(sf2)=1.05 v(gn1)=1.3 v(gn2)=1.3 v(mirror)=2.1 v(x1)=2.5 v(x2)=2.5
+ v(xg1)=2.5 v(xg2)=2.5 v(gp1)=1.25 v(gp2)=1.25 v(tail)=2.0
.ends ref_buffer
