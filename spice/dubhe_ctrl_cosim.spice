* dubhe_ctrl RTL in Icarus through d_cosim
* The deck sets .param vdd to the VDD18 value, and the model path is resolved from the project root.
* CLK, PD, CODE and SETTLE are digital nodes driven by the bench's vector source. Icarus cannot
* step back in time, and inputs sampled from analog nodes change inside analog steps that ngspice
* may still reject, which Icarus reports as a time reversal.
* Icarus lists the bits of a vector port MSB first, so every vector below runs from its top bit.

.subckt dubhe_ctrl_rtl CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SETTLE0 SETTLE1
+ ROWF0 ROWF1 ROWF2 ROWF3 ROWS0 ROWS1 ROWS2 ROWS3 COLN0 COLN1 COLN2 COLN3
+ LSB0 LSB1 LSB2 GCLK FAST READY VDD18 VSS

* Run the compiled RTL
alogic [CLK PD CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SETTLE1 SETTLE0]
+ [rowf3_d rowf2_d rowf1_d rowf0_d rows3_d rows2_d rows1_d rows0_d coln3_d coln2_d coln1_d coln0_d
+ lsb2_d lsb1_d lsb0_d gclk_d fast_d ready_d] rtl_model
.model rtl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dubhe_ctrl.vvp"] delay=10p

* Drive the outputs between VSS and vdd
aoutputs [rowf3_d rowf2_d rowf1_d rowf0_d rows3_d rows2_d rows1_d rows0_d coln3_d coln2_d coln1_d coln0_d
+ lsb2_d lsb1_d lsb0_d gclk_d fast_d ready_d]
+ [%vd(ROWF3 VSS) %vd(ROWF2 VSS) %vd(ROWF1 VSS) %vd(ROWF0 VSS)
+ %vd(ROWS3 VSS) %vd(ROWS2 VSS) %vd(ROWS1 VSS) %vd(ROWS0 VSS)
+ %vd(COLN3 VSS) %vd(COLN2 VSS) %vd(COLN1 VSS) %vd(COLN0 VSS)
+ %vd(LSB2 VSS) %vd(LSB1 VSS) %vd(LSB0 VSS) %vd(GCLK VSS) %vd(FAST VSS) %vd(READY VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends dubhe_ctrl_rtl
