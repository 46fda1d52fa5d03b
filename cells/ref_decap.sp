* Decoupling of the buffered reference, 4.0 pF
.subckt ref_decap vref vss

* eight 18.2 um square cap_cmim of 0.50 pF each
* The decap is the buffer's dominant pole, so a smaller one settles faster once
* the pair is back in its linear range, at a larger MSB droop. With the reference
* input held by the IP's own 10 pF (ref_input), refbuf_step at ss_hot gave 0.92 mV
* with 5 pF, 0.45 mV with 4 pF and 0.29 mV with 3.5 pF, and refbuf_loop's phase
* margin at ff_cold 69.8 degrees with 4 pF against 66.8 with 3.5 pF. 4 pF keeps
* room for the delay of the drivers' level shifters.
xc0 vref vss cap_cmim w=18.2u l=18.2u
xc1 vref vss cap_cmim w=18.2u l=18.2u
xc2 vref vss cap_cmim w=18.2u l=18.2u
xc3 vref vss cap_cmim w=18.2u l=18.2u
xc4 vref vss cap_cmim w=18.2u l=18.2u
xc5 vref vss cap_cmim w=18.2u l=18.2u
xc6 vref vss cap_cmim w=18.2u l=18.2u
xc7 vref vss cap_cmim w=18.2u l=18.2u

* wiring to the two drivers
xwire vref vss cparasitic c=50f
.ends ref_decap
