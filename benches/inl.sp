dubhe-polar amplitude linearity over the 8 binary and 15 thermometer codes

.options num_threads=1 reltol=5e-3
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_ctrl_cosim.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar_cosim.spice
.include lib/digital_inputs.spice
.model vectors d_source(input_file="$ROOT/benches/vectors/inl.vec")

* device under test, settle strap 16 clocks
xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn pdlogic dubhe_polar_cosim

.tran 20p 363n
.control
save v(rfout) v(clkmon) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata inl.txt v(rfout) v(clkmon) v(ready)
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
