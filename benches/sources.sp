* Source impedances of the converter's inputs, the datasheet's largest, for every bench

* vref_in, 10 kohm
* 43 um of rppd is 10.1 kohm at bcs, 11.2 kohm at tt and 12.3 kohm at wcs, so
* every corner drives the pin through at least the datasheet's figure.
.subckt ref_source src pin
xr src pin 0 rppd w=1u l=43u
.ends ref_source

* vinp and vinn, 200 ohm
* 0.75 squares of rppd and its two heads are 211 ohm at bcs and 230 ohm at tt.
.subckt input_source src pin
xr src pin 0 rppd w=2u l=1.5u
.ends input_source
