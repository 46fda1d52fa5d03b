* Reference buffer: the folded-cascode OTA with its four boosters, in unity feedback
.subckt ref_buffer vin vout ibias iboost vdda vss
xloops vin vout vout f1 f1 f2 f2 x1 x1 x2 x2 ibias iboost vdda vss ref_buffer_open
.ends ref_buffer

* The same buffer with every loop open: the OTA's inverting input (fb) and each
* booster's sense input (sn1, sn2, sp1, sp2) are ports, so that a testbench can
* break one loop and close the others.
.subckt ref_buffer_open vin fb vout f1 sn1 f2 sn2 x1 sp1 x2 sp2 ibias iboost vdda vss
xota vin fb vout f1 f2 x1 x2 gn1 gn2 gp1 gp2 nboost ibias iboost vdda vss ref_ota

* regulated cascodes
xboostn1 sn1 gn1 iboost vdda vss booster_n
xboostn2 sn2 gn2 iboost vdda vss booster_n
xboostp1 sp1 gp1 nboost vdda vss booster_p
xboostp2 sp2 gp2 nboost vdda vss booster_p

* estimated wire loads between the leaves
* The boosters sit beside the OTA's cascodes, about 20 um of Metal2 a net. The
* feedback line runs from the output cascodes back to the pair.
xw_f1 f1 vss cparasitic c=4f
xw_f2 f2 vss cparasitic c=4f
xw_gn1 gn1 vss cparasitic c=4f
xw_gn2 gn2 vss cparasitic c=4f
xw_x1 x1 vss cparasitic c=4f
xw_x2 x2 vss cparasitic c=4f
xw_gp1 gp1 vss cparasitic c=4f
xw_gp2 gp2 vss cparasitic c=4f
xw_fb fb vss cparasitic c=10f
xw_iboost iboost vss cparasitic c=8f
xw_nboost nboost vss cparasitic c=8f
.ends ref_buffer_open
