* bias generator: constant-gm and threshold-referenced cores with shared start-up
.subckt bias_gen ibuf iboost ipre vdda vss

* constant-gm core, 5 uA a branch
xp1 pg pg vdda vdda sg13_hv_pmos w=8u l=8u       $ long L against CLM, Vsd differs by 1.3 V between branches
xp2 ng pg vdda vdda sg13_hv_pmos w=8u l=8u       $ 1:1 with xp1
xn6 ng ng vss vss sg13_hv_nmos w=8u l=2u         $ unit, 0.6 uA/um, gm/ID about 11 at tt
xc5 pg nc a5 vss sg13_hv_nmos w=8u l=2u          $ holds xn5 drains near ng, core current flat within 0.3% over vdda
xn5a a5 ng rs vss sg13_hv_nmos w=8u l=2u         $ K = 4, four units
xn5b a5 ng rs vss sg13_hv_nmos w=8u l=2u
xn5c a5 ng rs vss sg13_hv_nmos w=8u l=2u
xn5d a5 ng rs vss sg13_hv_nmos w=8u l=2u
xr1 rs vss vss rppd w=1u l=64u                   $ 16.6 kohm sets 5 uA at tt

* cascode bias, 2.5 uA
xp3 nc pg vdda vdda sg13_hv_pmos w=4u l=8u       $ half of xp2
xd1 nc nc nd vss sg13_hv_nmos w=4u l=2u          $ same density as xn6, cascode gates at two Vgs
xd2 nd nd vss vss sg13_hv_nmos w=4u l=2u

* threshold-referenced core, Vgs/R
xq3 qd qg vdda vdda sg13_hv_pmos w=8u l=8u       $ long L against CLM, as xp1
xq4 qg qg vdda vdda sg13_hv_pmos w=8u l=8u       $ 1:1 with xq3
xc1 qd nc a1 vss sg13_hv_nmos w=8u l=2u          $ xm1 drain near vx, matches the xo8 mirror
xm1 a1 vx vss vss sg13_hv_nmos w=8u l=2u         $ 5.3 uA at vx of 0.74 V, tt
xm2 qg qd vx vss sg13_hv_nmos w=8u l=2u          $ source follower that holds vx at xm1's Vgs
xr2 vx vss vss rppd w=0.5u l=280u                $ 145 kohm

* start-up
* st is pulled up while either core is off and pulled down once both run. The injectors
* then see Vgs near 0 and carry only leakage.
xs1 st vss vdda vdda sg13_hv_pmos w=0.5u l=100u  $ weak pull-up, 0.46 uA at tt
xs2 st ng sd vss sg13_hv_nmos w=8u l=1u          $ conducts once core 1 runs, wide against the pull-up
xs3 sd vx vss vss sg13_hv_nmos w=8u l=1u         $ in series, so st falls only when core 2 runs too
xs4 pg st vss vss sg13_hv_nmos w=0.5u l=10u      $ injector, core 1, long to limit overshoot
xs5 qg st vx vss sg13_hv_nmos w=0.5u l=10u       $ injector, core 2, into xr2 so xm2 keeps its Vds

* ibuf, 4 units of the 5 uA branch, cascoded from nc
xk1 ibuf nc b1 vss sg13_hv_nmos w=8u l=2u
xk2 ibuf nc b1 vss sg13_hv_nmos w=8u l=2u
xk3 ibuf nc b1 vss sg13_hv_nmos w=8u l=2u
xk4 ibuf nc b1 vss sg13_hv_nmos w=8u l=2u
xo1 b1 ng vss vss sg13_hv_nmos w=8u l=2u
xo2 b1 ng vss vss sg13_hv_nmos w=8u l=2u
xo3 b1 ng vss vss sg13_hv_nmos w=8u l=2u
xo4 b1 ng vss vss sg13_hv_nmos w=8u l=2u

* ipre, 2 units of the 5 uA branch, cascoded from nc
xk5 ipre nc b2 vss sg13_hv_nmos w=8u l=2u
xk6 ipre nc b2 vss sg13_hv_nmos w=8u l=2u
xo5 b2 ng vss vss sg13_hv_nmos w=8u l=2u
xo6 b2 ng vss vss sg13_hv_nmos w=8u l=2u

* iboost
* From -40 to 125 C at tt the constant-gm current rises by about 40% of its typical value
* and Vgs/R falls by about 20%. Weights of 0.69 and 1.27 units keep the sum within 8% of
* typical over the four corners.
xk7 iboost nc b3 vss sg13_hv_nmos w=8u l=2u
xk8 iboost nc b3 vss sg13_hv_nmos w=8u l=2u
xo7 b3 ng vss vss sg13_hv_nmos w=5.5u l=2u
xo8 b3 vx vss vss sg13_hv_nmos w=10.2u l=2u

* Both cores also have a zero-current state, and without this nodeset .op fails to converge
* at -40 C. Start-up from zero is shown by its own testbench.
.nodeset v(pg)=2.0 v(ng)=0.77 v(qg)=2.0 v(vx)=0.78 v(qd)=1.8 v(nc)=1.7 v(st)=0
.ends bias_gen
