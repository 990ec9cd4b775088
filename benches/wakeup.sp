dubhe-polar wake-up from power-down at full code, default settle strap

.options num_threads=1 reltol=1e-2
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_ctrl_cosim.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar_cosim.spice
.include lib/digital_inputs.spice
.model vectors d_source(input_file="$ROOT/benches/vectors/wakeup.vec")

* power-down from the start, released at 5 ns, settle strap 64 clocks, all set by the vectors
xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn pdlogic dubhe_polar_cosim

* A step limit of 50 ps gave the same wake-up and bias settling times as 20 ps at tt, in
* 30 % less CPU time.
.tran 20p 640n 0 50p
.control
save v(rfout) v(pd) v(xdut.xcore.vcas) v(xdut.xcore.vdrv)
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(rfout) v(xdut.xcore.vcas) v(xdut.xcore.vdrv)
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
