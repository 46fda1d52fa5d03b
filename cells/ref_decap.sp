* Decoupling of the buffered reference, 5.0 pF
.subckt ref_decap vref vss

* ten 18.2 um square cap_cmim of 0.50 pF each
* 5 pF is the low end of the settling trade. A larger decap lowers the MSB
* droop but slows the linear part by more than it saves: refbuf_step at ss_hot
* gave 2.46 mV with 10 pF against 0.33 mV with 5 pF. The budget script picks
* 5 pF too, as the smallest decap whose droop stays in the pair's linear range.
xc0 vref vss cap_cmim w=18.2u l=18.2u
xc1 vref vss cap_cmim w=18.2u l=18.2u
xc2 vref vss cap_cmim w=18.2u l=18.2u
xc3 vref vss cap_cmim w=18.2u l=18.2u
xc4 vref vss cap_cmim w=18.2u l=18.2u
xc5 vref vss cap_cmim w=18.2u l=18.2u
xc6 vref vss cap_cmim w=18.2u l=18.2u
xc7 vref vss cap_cmim w=18.2u l=18.2u
xc8 vref vss cap_cmim w=18.2u l=18.2u
xc9 vref vss cap_cmim w=18.2u l=18.2u

* wiring to the two drivers
xwire vref vss cparasitic c=50f
.ends ref_decap
