* comparator preamplifier, PMOS input, cascoded, tail switched by en
.subckt preamp inp inn outp outn en ibias vdda vss

* tail, 80 uA from 10 uA on ibias
* The tail gates sit behind 0.3 us of RC, so at power-up the tail rises slower than the
* common-mode loop can follow while bias_gen settles.
xpb ibias ibias vdda vdda sg13_hv_pmos w=8u l=2u     $ 1.25 uA/um, long L for the mirror
xtf ibias tg vss rhigh w=0.5u l=184u                 $ 500 kohm
xt1 ts tg vdda vdda sg13_hv_pmos w=16u l=2u
xt2 ts tg vdda vdda sg13_hv_pmos w=16u l=2u
xt3 ts tg vdda vdda sg13_hv_pmos w=16u l=2u
xt4 ts tg vdda vdda sg13_hv_pmos w=16u l=2u

* tail steering, into the pair while en is high, past it into the cascodes while en is low
* While tracking the tail bypasses the pair, so the loads and their common mode stay at their
* operating point and turning on causes no common-mode jump. The sinks' gates hang on 3.5 pF
* behind 21 kohm, far too slow to catch a tail switched in from zero.
xsw cs enb ts vdda sg13_hv_pmos w=8u l=0.5u
xbp1 dp en ts vdda sg13_hv_pmos w=4u l=0.5u
xbp2 dn en ts vdda sg13_hv_pmos w=4u l=0.5u
xie1 enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xie2 enb en vss vss sg13_hv_nmos w=0.5u l=0.6u

* input pair in its own n-well, four fingers a side
* The kit draws the 3 nm length mismatch once a device, whatever its width, and the
* extraction gives one device a finger. Four separate fingers a side halve that term
* at the same 12 um2, which at L 0.5 um is about as large as the threshold term. A longer
* L at the same area was worse: W 12 L 1 runs the pair at gm/ID 3 at ss_hot, which gave
* gain 6 and 260 uV of noise, and its length term fell by only a tenth.
* Junction areas are left to the kit's model, which fills them in when as and ad are 0
* (seen in the expanded netlist).
xm1a dp inp cs cs sg13_hv_pmos w=6u l=0.5u           $ 12 um2 a side for offset, 55 fF a side into the top plate
xm1b dp inp cs cs sg13_hv_pmos w=6u l=0.5u
xm1c dp inp cs cs sg13_hv_pmos w=6u l=0.5u
xm1d dp inp cs cs sg13_hv_pmos w=6u l=0.5u
xm2a dn inn cs cs sg13_hv_pmos w=6u l=0.5u
xm2b dn inn cs cs sg13_hv_pmos w=6u l=0.5u
xm2c dn inn cs cs sg13_hv_pmos w=6u l=0.5u
xm2d dn inn cs cs sg13_hv_pmos w=6u l=0.5u

* cascodes, each in its own n-well
* A well at the source keeps the cascode's |Vth| equal to the pair's, so with vgc under
* about 0.3 V the pair stays saturated down to 0.45 V input common mode.
xc1 outn vgc dp dp sg13_hv_pmos w=22u l=0.5u
xc2 outp vgc dn dn sg13_hv_pmos w=22u l=0.5u
xgb vgc ibias vdda vdda sg13_hv_pmos w=4u l=2u       $ 5 uA
xrg vgc vss vss rppd w=0.5u l=40u                    $ 21 kohm

* loads, common mode set by the sinks' Vgs through the midpoint
xn1 outn cm vss vss sg13_hv_nmos w=90u l=4u          $ 360 um2, outputs 0.77 V at tt, 0.86 V at ss_cold
xn2 outp cm vss vss sg13_hv_nmos w=90u l=4u
xr1 outp cm vss rppd w=0.5u l=80u                    $ 42 kohm, differential gain about 10
xr2 outn cm vss rppd w=0.5u l=80u

* output clamp
* A fully steered pair lifts one output toward the pair's source, 1.5 V or more, because
* the load can take only half the tail at a sane voltage. Two lv PMOS, each a diode from one
* output to the other, hold the difference near one lv threshold, about 0.6 V, so neither
* output rises much above the sinks' Vgs plus 0.3 V. At balance both see Vsg = 0 and load
* nothing. lv devices are fine here because these nodes stay within the lv range.
xclp outn outn outp outp sg13_lv_pmos w=4u l=0.13u
xcln outp outp outn outn sg13_lv_pmos w=4u l=0.13u
.ends preamp
