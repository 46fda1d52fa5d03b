* Reference buffer OTA: folded cascode, the boosters outside
.subckt ref_ota vinp vinn vout f1 f2 x1 x2 gn1 gn2 gp1 gp2 nboost ibias iboost vdda vss

* as and ad are left to the kit model, which fills them in from w and ng
* (182 um2 on each pair drain); the extraction gives the drawn ones.

* input bias, 20 uA constant-gm in
xmp_ibias ibias ibias vdda vdda sg13_hv_pmos w=10u l=1u ng=1        $ Vsg 1.0 V, gm/ID 5.3 at L 1, hv_pmos tt
xmp_tail tail ibias vdda vdda sg13_hv_pmos w=150u l=1u ng=6         $ 15 x 20 uA = 300 uA

* input pair
* Weak inversion for gm at the least current: 2.8 mS at tt, gm/ID 18.9
* (17.8 at L 0.5 in the hv_pmos tt table). Bulk at vdda keeps one well for pair and tail.
xmp_in1 f1 vinp tail vdda sg13_hv_pmos w=960u l=0.45u ng=24
xmp_in2 f2 vinn tail vdda sg13_hv_pmos w=960u l=0.45u ng=24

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
* iboost is the gate line of the nmos boosters' sources and loads, nboost that
* of the pmos boosters' loads.
xmp_iboost iboost iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1      $ the boosters' sources and loads copy it 1:1
xmp_bref nboost iboost vdda vdda sg13_hv_pmos w=5u l=1u ng=1        $ 10 uA into the nmos reference
xmn_bref nboost nboost vss vss sg13_hv_nmos w=2.5u l=1u ng=1        $ the pmos boosters' loads copy it 1:1
.ends ref_ota
