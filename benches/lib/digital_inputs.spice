* Logic inputs of the macro with RTL logic, as digital events from the bench's vector file
* The deck defines the model vectors, a d_source that reads its own file.

avectors [clk pdlogic settle0 settle1 code0 code1 code2 code3 code4 code5 code6] vectors

* analog power-down input of the bias, 100 ps edges from 50 ohm
apd [pdlogic] [pdsrc] pd_bridge
.model pd_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rpd pdsrc pd 50

* analog copy of CLK, for the measurements only
aclkmon [clk] [clkmon] clk_monitor
.model clk_monitor dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
