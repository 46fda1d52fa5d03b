* DAC bottom-plate drivers for one side, vdd-level bits in, 0 or vref out
* Each plate is pulled up to vref and down to vss by thick-oxide NMOS. An off
* thick-oxide NMOS leaks far less into vref than the lv PMOS and NMOS that drove
* the plates before (review of the landed converter, G5), and with its gate at
* vdda its on-resistance is lower than the lv PMOS's at ss, -40 C.
.subckt dac_driver d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vdda vss

* b8, 256 units (2.3 pF)
* A 24 um pull-up settles the MSB plate as fast as the old 16 um lv PMOS did,
* which the 18 ns reference settling needs. The 8 um pull-down carries half of
* b7's step.
XS8 d8 b8 vref vdd vdda vss dac_driver_slice size=6 w_pullup=24u w_pulldown=8u

* b7: its pull-down carries half of the MSB step, so it is as wide as the MSB's
XS7 d7 b7 vref vdd vdda vss dac_driver_slice size=4 w_pullup=12u w_pulldown=8u

* b6 to b4: halved per bit
XS6 d6 b6 vref vdd vdda vss dac_driver_slice size=2 w_pullup=6u w_pulldown=4u
XS5 d5 b5 vref vdd vdda vss dac_driver_slice size=1 w_pullup=3u w_pulldown=2u
XS4 d4 b4 vref vdd vdda vss dac_driver_slice size=1 w_pullup=1.5u w_pulldown=1u

* b3 to b0: small loads, near-minimum output devices
XS3 d3 b3 vref vdd vdda vss dac_driver_slice size=1 w_pullup=0.8u w_pulldown=0.6u
XS2 d2 b2 vref vdd vdda vss dac_driver_slice size=1 w_pullup=0.5u w_pulldown=0.5u
XS1 d1 b1 vref vdd vdda vss dac_driver_slice size=1 w_pullup=0.5u w_pulldown=0.5u
XS0 d0 b0 vref vdd vdda vss dac_driver_slice size=1 w_pullup=0.5u w_pulldown=0.5u

.ends dac_driver

* One bit: a buffer on vdd, a ratioed level shifter, and the plate's pull-up and pull-down.
* Every stage has one DC state for each level of d: the shifter has no cross-coupled
* latch, whose second stable state kept the converter's benches from their operating
* point. It draws a static 0.8 to 5 uA from vdda while its bit is raised, and none
* while the bit is low, as it is through sampling.
.subckt dac_driver_slice d b vref vdd vdda vss size=1 w_pullup=1u w_pulldown=1u

* input buffer on vdd: the logic sees one small gate; dd drives the thick-oxide gates
XPI db d vdd vdd sg13_lv_pmos w={0.6u*size} l=0.13u
XNI db d vss vss sg13_lv_nmos w={0.3u*size} l=0.13u
XPD dd db vdd vdd sg13_lv_pmos w={1.5u*size} l=0.13u
XND dd db vss vss sg13_lv_nmos w={0.75u*size} l=0.13u

* level shifter, x = not d on vdda
* The long PMOS is the load, 0.8 uA (ss_hot) to 5 uA (ff_cold) with its gate at
* vss. The NMOS, with only vdd on its gate, sinks 25 to 115 uA at 0.3 V, so x
* stays under 0.1 V while the bit is raised and falls within a few hundred ps.
* x rises through the load alone, which only delays the plate's return to vss
* at the start of sampling.
XNL x dd vss vss sg13_hv_nmos w=2u l=0.6u
XPL x vss vdda vdda sg13_hv_pmos w=0.3u l=10u

* pull-up gate, three inverters from x
* The first loads x with 2 um of gate and has a narrow NMOS, so x's slow rise
* costs little crowbar current; its PMOS raises ya fast when x falls. The last
* drives the pull-up's gate, 24 um by 0.6 um at the MSB.
XNU1 ya x vss vss sg13_hv_nmos w=0.3u l=0.6u
XPU1 ya x vdda vdda sg13_hv_pmos w=1u l=0.5u
XNU2 yb ya vss vss sg13_hv_nmos w={0.5u*size} l=0.6u
XPU2 yb ya vdda vdda sg13_hv_pmos w={1u*size} l=0.5u
XNU3 up yb vss vss sg13_hv_nmos w={0.5u*size} l=0.6u
XPU3 up yb vdda vdda sg13_hv_pmos w={2u*size} l=0.5u

* pull-down gate
* Released from the vdd side by dd as soon as d rises, three stages before the
* pull-up's gate rises, so the plate is never pulled both ways at once. It is
* raised only through a PMOS that the pull-up's own gate turns on, so on the way
* down the pull-up is off before the pull-down conducts.
XNR dn dd vss vss sg13_hv_nmos w={1u*size} l=0.6u
XPR dn up vdda vdda sg13_hv_pmos w=0.3u l=1u

* plate switches, thick oxide, L 0.6 um as their gates swing to vdda
XMU vref up b vss sg13_hv_nmos w={w_pullup} l=0.6u
XMD b dn vss vss sg13_hv_nmos w={w_pulldown} l=0.6u

.ends dac_driver_slice
