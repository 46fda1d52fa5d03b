* ampsar converter top level

* one side's capacitor array and its bottom-plate drivers
* The model's DAC run instantiates this subcircuit too, so its weights follow this wiring.
.subckt dac_side top d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vdda vss
XDAC top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cap_dac
XDRV d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vdda vss dac_driver
.ends dac_side

.subckt ampsar vinp vinn vref_in clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd vdda vss

* sampling
XSWP vinp top_p on onb vdda vss sample_switch
XSWN vinn top_n on onb vdda vss sample_switch
XLS sample on onb vdd vdda vss level_shifter

* capacitor arrays and bottom-plate drivers
XSIDEP top_p dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd vdda vss dac_side
XSIDEN top_n dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd vdda vss dac_side

* comparator
XPRE top_p top_n pre_p pre_n onb ipre vdda vss preamp
XLAT pre_p pre_n comp_clk decide_p decide_n vdd vss latch

* reference and bias
XIN vref_in vss ref_input
XBUF vref_in vref ibuf iboost vdda vss ref_buffer
XDEC vref vss ref_decap
XBIAS ibuf iboost ipre vdda vss bias_gen

* clock and reset input buffers
XPI1_clk clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI1_clk clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI2_clk clk_in clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI2_clk clk_in clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI1_rst_n rst_n_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI1_rst_n rst_n_b rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI2_rst_n rst_n_in rst_n_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI2_rst_n rst_n_in rst_n_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch clock driver
XPC1 comp_clk_b comp_clk_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNC1 comp_clk_b comp_clk_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPC2 comp_clk comp_clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XNC2 comp_clk comp_clk_b vss vss sg13_lv_nmos w=2u l=0.13u

* output drivers
XPO1_d9 d9_b d9_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d9 d9_b d9_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d9 d9 d9_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d9 d9 d9_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d8 d8_b d8_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d8 d8_b d8_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d8 d8 d8_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d8 d8 d8_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d7 d7_b d7_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d7 d7_b d7_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d7 d7 d7_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d7 d7 d7_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d6 d6_b d6_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d6 d6_b d6_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d6 d6 d6_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d6 d6 d6_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d5 d5_b d5_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d5 d5_b d5_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d5 d5 d5_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d5 d5 d5_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d4 d4_b d4_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d4 d4_b d4_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d4 d4 d4_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d4 d4 d4_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d3 d3_b d3_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d3 d3_b d3_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d3 d3 d3_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d3 d3 d3_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d2 d2_b d2_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d2 d2_b d2_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d2 d2 d2_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d2 d2 d2_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d1 d1_b d1_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d1 d1_b d1_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d1 d1 d1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d1 d1 d1_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_d0 d0_b d0_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_d0 d0_b d0_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_d0 d0 d0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_d0 d0 d0_b vss vss sg13_lv_nmos w=1u l=0.13u
XPO1_valid valid_b valid_q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO1_valid valid_b valid_q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO2_valid valid valid_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNO2_valid valid valid_b vss vss sg13_lv_nmos w=1u l=0.13u

* logic
* The library path is filled in by the sign-off run, which replaces $ROOT with the project root.
.model sar_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model sar_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.model sar_core d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n
ASARI [decide_n decide_p rst_n_in clk_in] [decide_n_d decide_p_d rst_n_d clk_d] sar_bridge_in
ASAR [decide_n_d decide_p_d rst_n_d clk_d] [valid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d
+ dout3_d dout2_d dout1_d dout0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d
+ dac_n2_d dac_n1_d dac_n0_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d
+ dac_p2_d dac_p1_d dac_p0_d comp_clk_d sample_d] sar_core
ASARO [valid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+ comp_clk_d sample_d] [valid_q d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q dn8 dn7
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 comp_clk_q sample]
+ sar_bridge_out

* estimated wire loads
XW_vref vref vss cparasitic c=60f
XW_on on vss cparasitic c=30f
XW_onb onb vss cparasitic c=40f
XW_sample sample vss cparasitic c=10f
XW_comp_clk comp_clk vss cparasitic c=15f
XW_decide_p decide_p vss cparasitic c=5f
XW_decide_n decide_n vss cparasitic c=5f
XW_pre_p pre_p vss cparasitic c=3f
XW_pre_n pre_n vss cparasitic c=3f
XW_ibuf ibuf vss cparasitic c=20f
XW_iboost iboost vss cparasitic c=20f
XW_ipre ipre vss cparasitic c=20f
XW_clk_in clk_in vss cparasitic c=10f
XW_rst_n_in rst_n_in vss cparasitic c=10f
XW_dp8 dp8 vss cparasitic c=8f
XW_dp7 dp7 vss cparasitic c=8f
XW_dp6 dp6 vss cparasitic c=8f
XW_dp5 dp5 vss cparasitic c=8f
XW_dp4 dp4 vss cparasitic c=8f
XW_dp3 dp3 vss cparasitic c=8f
XW_dp2 dp2 vss cparasitic c=8f
XW_dp1 dp1 vss cparasitic c=8f
XW_dp0 dp0 vss cparasitic c=8f
XW_dn8 dn8 vss cparasitic c=8f
XW_dn7 dn7 vss cparasitic c=8f
XW_dn6 dn6 vss cparasitic c=8f
XW_dn5 dn5 vss cparasitic c=8f
XW_dn4 dn4 vss cparasitic c=8f
XW_dn3 dn3 vss cparasitic c=8f
XW_dn2 dn2 vss cparasitic c=8f
XW_dn1 dn1 vss cparasitic c=8f
XW_dn0 dn0 vss cparasitic c=8f
XW_d9 d9 vss cparasitic c=10f
XW_d8 d8 vss cparasitic c=10f
XW_d7 d7 vss cparasitic c=10f
XW_d6 d6 vss cparasitic c=10f
XW_d5 d5 vss cparasitic c=10f
XW_d4 d4 vss cparasitic c=10f
XW_d3 d3 vss cparasitic c=10f
XW_d2 d2 vss cparasitic c=10f
XW_d1 d1 vss cparasitic c=10f
XW_d0 d0 vss cparasitic c=10f
XW_valid valid vss cparasitic c=10f

.ends ampsar
