* Reference input network: the buffer's own hold on vref_in against its kickback
.subckt ref_input vref_in vss

* 10 pF, two 58 um square cap_cmim of 5.05 pF each
* The 960 um pair couples the MSB step's droop back into its input. From a 10 kohm
* source with no capacitor here vref_in kicked 32.8 mV down, and vref was 5.28 mV
* from its final value 18 ns after the step at ss_hot. With 10 pF the kick at the
* pin stays near 2 mV and the settling error is within 0.03 mV of that from a stiff
* source (refbuf_step at ss_hot with the 4 pF decap: 0.454 mV from 10 kohm, 0.484 mV
* from a stiff source). 10 kohm and 10 pF also keep the pin's time constant at 100 ns
* for the power-up. A series resistor here would only slow that and was left out.
xc0 vref_in vss cap_cmim w=58u l=58u
xc1 vref_in vss cap_cmim w=58u l=58u
.ends ref_input
