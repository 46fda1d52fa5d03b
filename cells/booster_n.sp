* Booster of an nmos cascode: pmos follower from the folding node, then common source
.subckt booster_n sense out bias vdda vss

* The folding node sits at the booster's Vgs less the follower's Vsg. The
* follower's Vsg falls by about 1.1 mV/K in weak inversion, and the booster's Vgs
* rises with the bias current, which bcs resistors raise by a quarter. Both push
* the node up when hot, to 0.55 V at ss with bcs. A wider booster follows the
* current less and a wider follower lifts the cold end, which holds the node
* between 0.28 and 0.51 V over the sign-off corners and their crossings.
* The follower has its own well on its source.
xmp_src sf bias vdda vdda sg13_hv_pmos w=5u l=1u ng=1               $ 10 uA from the iboost mirror
xmp_fol vss sense sf sf sg13_hv_pmos w=70u l=0.5u ng=7              $ gm/ID 18, weak inversion
xmn_boost out sf vss vss sg13_hv_nmos w=2u l=1.5u ng=1              $ gm/ID 5.1, Vgs 0.99 V, hv_nmos tt
xmp_load out bias vdda vdda sg13_hv_pmos w=5u l=1u ng=1              $ 10 uA, the booster's current

* output clamps
* The two diodes keep the output within about a threshold of the booster's
* gate. In normal operation they carry under 0.2% of the booster current.
xmn_clamphi out out sf vss sg13_hv_nmos w=0.5u l=1u ng=1            $ small, so that it leaks little
xmn_clamplo sf sf out vss sg13_hv_nmos w=0.5u l=1u ng=1
.ends booster_n
