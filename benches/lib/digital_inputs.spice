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

* Start the site flip-flops cleared
* The operating point leaves these latches in either state. At tt it found every site set, so all
* cells ran for the first 10 ns before the first CLK edge cleared them, and the rest of the run
* then took twice the Newton iterations a time point. ngspice only warns about an .ic on a node
* that does not exist, so rename these nodes wherever the sites move in the hierarchy.
.ic v(xdut.xcore.xarray.xsite0.s)=0 v(xdut.xcore.xarray.xsite1.s)=0 v(xdut.xcore.xarray.xsite2.s)=0 v(xdut.xcore.xarray.xsite3.s)=0
.ic v(xdut.xcore.xarray.xsite4.s)=0 v(xdut.xcore.xarray.xsite5.s)=0 v(xdut.xcore.xarray.xsite6.s)=0 v(xdut.xcore.xarray.xsite7.s)=0
.ic v(xdut.xcore.xarray.xsite8.s)=0 v(xdut.xcore.xarray.xsite9.s)=0 v(xdut.xcore.xarray.xsite10.s)=0 v(xdut.xcore.xarray.xsite11.s)=0
.ic v(xdut.xcore.xarray.xsite12.s)=0 v(xdut.xcore.xarray.xsite13.s)=0 v(xdut.xcore.xarray.xsite14.s)=0
.ic v(xdut.xcore.xarray.xsitel2.s)=0 v(xdut.xcore.xarray.xsitel1.s)=0 v(xdut.xcore.xarray.xsitel0.s)=0
