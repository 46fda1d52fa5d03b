* DAC bottom-plate drivers for one side, vdd-level bits in, 0 or vref out
.subckt dac_driver d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vdda vss

* Each bit: a pre-inverter on vdd, then an output inverter on vref.
* The pre-inverter swings to vdd, above vref, so the output PMOS is held
* off with 0.2 to 0.4 V of margin and no lv device sees more than vdd.

* b8, 256 units (2.3 pF): 200 ohm PMOS at Vsg 0.9 V, tau under 0.5 ns
XP8A n8 d8 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN8A n8 d8 vss vss sg13_lv_nmos w=1u l=0.13u
XP8 b8 n8 vref vref sg13_lv_pmos w=16u l=0.13u
XN8 b8 n8 vss vss sg13_lv_nmos w=6u l=0.13u

* b7 to b4: halved per bit, same tau
XP7A n7 d7 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN7A n7 d7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP7 b7 n7 vref vref sg13_lv_pmos w=8u l=0.13u
XN7 b7 n7 vss vss sg13_lv_nmos w=3u l=0.13u

XP6A n6 d6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN6A n6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP6 b6 n6 vref vref sg13_lv_pmos w=4u l=0.13u
XN6 b6 n6 vss vss sg13_lv_nmos w=1.5u l=0.13u

XP5A n5 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN5A n5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP5 b5 n5 vref vref sg13_lv_pmos w=2u l=0.13u
XN5 b5 n5 vss vss sg13_lv_nmos w=0.75u l=0.13u

XP4A n4 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN4A n4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP4 b4 n4 vref vref sg13_lv_pmos w=1u l=0.13u
XN4 b4 n4 vss vss sg13_lv_nmos w=0.4u l=0.13u

* b3 to b0: small loads, minimum-size output stages
XP3A n3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN3A n3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP3 b3 n3 vref vref sg13_lv_pmos w=0.6u l=0.13u
XN3 b3 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u

XP2A n2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN2A n2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP2 b2 n2 vref vref sg13_lv_pmos w=0.6u l=0.13u
XN2 b2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u

XP1A n1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN1A n1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP1 b1 n1 vref vref sg13_lv_pmos w=0.6u l=0.13u
XN1 b1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u

XP0A n0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN0A n0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP0 b0 n0 vref vref sg13_lv_pmos w=0.6u l=0.13u
XN0 b0 n0 vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends dac_driver
