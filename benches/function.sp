dubhe-polar function: 64 codes at 112.5 MS/s with CLK walking across the carrier phase

.options num_threads=1 reltol=1e-2
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_ctrl_cosim.spice
.include ../spice/dpa_half.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar_cosim.spice
.include lib/digital_inputs.spice
.model vectors d_source(input_file="$ROOT/benches/vectors/function.vec")

* carrier offset by 1/512, so the CLK edges walk a full carrier period over 64 codes
.param fcarrier={8*112.5e6*(1+1/512)}

* device under test, settle strap 16 clocks
xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn pdlogic dubhe_polar_cosim

* The carrier edges set the time step. A step limit of 50 ps, rather than the 20 ps that the
* print step sets by default, saves the points between them.
.tran 20p 723n 0 50p
.control
save v(clkmon) v(ready) v(xdut.xcore.xhalfp.log0) v(xdut.xcore.xhalfn.log0) v(xdut.xcore.xhalfp.xcell0.g) v(xdut.xcore.xhalfp.xcell1.g) v(xdut.xcore.xhalfp.xcell2.g) v(xdut.xcore.xhalfp.xcell3.g) v(xdut.xcore.xhalfp.xcell4.g) v(xdut.xcore.xhalfp.xcell5.g) v(xdut.xcore.xhalfp.xcell6.g) v(xdut.xcore.xhalfp.xcell7.g) v(xdut.xcore.xhalfp.xcell8.g) v(xdut.xcore.xhalfp.xcell9.g) v(xdut.xcore.xhalfp.xcell10.g) v(xdut.xcore.xhalfp.xcell11.g) v(xdut.xcore.xhalfp.xcell12.g) v(xdut.xcore.xhalfp.xcell13.g) v(xdut.xcore.xhalfp.xcell14.g) v(xdut.xcore.xhalfp.xcelll2.g) v(xdut.xcore.xhalfp.xcelll1.g) v(xdut.xcore.xhalfp.xcelll0.g) v(xdut.xcore.xhalfn.xcell0.g) v(xdut.xcore.xhalfn.xcell1.g) v(xdut.xcore.xhalfn.xcell2.g) v(xdut.xcore.xhalfn.xcell3.g) v(xdut.xcore.xhalfn.xcell4.g) v(xdut.xcore.xhalfn.xcell5.g) v(xdut.xcore.xhalfn.xcell6.g) v(xdut.xcore.xhalfn.xcell7.g) v(xdut.xcore.xhalfn.xcell8.g) v(xdut.xcore.xhalfn.xcell9.g) v(xdut.xcore.xhalfn.xcell10.g) v(xdut.xcore.xhalfn.xcell11.g) v(xdut.xcore.xhalfn.xcell12.g) v(xdut.xcore.xhalfn.xcell13.g) v(xdut.xcore.xhalfn.xcell14.g) v(xdut.xcore.xhalfn.xcelll2.g) v(xdut.xcore.xhalfn.xcelll1.g) v(xdut.xcore.xhalfn.xcelll0.g)
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clkmon) v(ready) v(xdut.xcore.xhalfp.log0) v(xdut.xcore.xhalfn.log0) v(xdut.xcore.xhalfp.xcell0.g) v(xdut.xcore.xhalfp.xcell1.g) v(xdut.xcore.xhalfp.xcell2.g) v(xdut.xcore.xhalfp.xcell3.g) v(xdut.xcore.xhalfp.xcell4.g) v(xdut.xcore.xhalfp.xcell5.g) v(xdut.xcore.xhalfp.xcell6.g) v(xdut.xcore.xhalfp.xcell7.g) v(xdut.xcore.xhalfp.xcell8.g) v(xdut.xcore.xhalfp.xcell9.g) v(xdut.xcore.xhalfp.xcell10.g) v(xdut.xcore.xhalfp.xcell11.g) v(xdut.xcore.xhalfp.xcell12.g) v(xdut.xcore.xhalfp.xcell13.g) v(xdut.xcore.xhalfp.xcell14.g) v(xdut.xcore.xhalfp.xcelll2.g) v(xdut.xcore.xhalfp.xcelll1.g) v(xdut.xcore.xhalfp.xcelll0.g) v(xdut.xcore.xhalfn.xcell0.g) v(xdut.xcore.xhalfn.xcell1.g) v(xdut.xcore.xhalfn.xcell2.g) v(xdut.xcore.xhalfn.xcell3.g) v(xdut.xcore.xhalfn.xcell4.g) v(xdut.xcore.xhalfn.xcell5.g) v(xdut.xcore.xhalfn.xcell6.g) v(xdut.xcore.xhalfn.xcell7.g) v(xdut.xcore.xhalfn.xcell8.g) v(xdut.xcore.xhalfn.xcell9.g) v(xdut.xcore.xhalfn.xcell10.g) v(xdut.xcore.xhalfn.xcell11.g) v(xdut.xcore.xhalfn.xcell12.g) v(xdut.xcore.xhalfn.xcell13.g) v(xdut.xcore.xhalfn.xcell14.g) v(xdut.xcore.xhalfn.xcelll2.g) v(xdut.xcore.xhalfn.xcelll1.g) v(xdut.xcore.xhalfn.xcelll0.g)
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
