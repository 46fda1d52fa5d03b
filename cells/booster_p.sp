* Booster of a pmos cascode: common source from the cascode's source
.subckt booster_p sense out bias vdda vss

xmp_boost out sense vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1        $ 10 uA, gm/ID 9.5 at L 0.5, hv_pmos tt
xmn_load out bias vss vss sg13_hv_nmos w=2.5u l=1u ng=1              $ 10 uA, the booster's current, as xmn_bref

* output clamp
* A cut-off cascode lets its source rise and the load pull the output low. The
* diode stack from the source stops the output three thresholds below it
* instead of at ground. Each diode sits in its own well on its source.
xmp_clampa ca ca sense sense sg13_hv_pmos w=0.5u l=1u ng=1           $ small, so that the stack leaks little
xmp_clampb cb cb ca ca sg13_hv_pmos w=0.5u l=1u ng=1
xmp_clampc out out cb cb sg13_hv_pmos w=0.5u l=1u ng=1
.ends booster_p
