dubhe-polar function: 64 codes at 112.5 MS/s with CLK walking across the carrier phase

.options num_threads=1 reltol=1e-2
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_ctrl_cosim.spice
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
* Name the gates below the core through variables, because signoff renames an inner net of the
* extracted array (xarray.xcellp0.g to xarray.xcellp0_g) only where its path begins with xarray
set net_p0 = xarray.xcellp0.g
set net_p1 = xarray.xcellp1.g
set net_p2 = xarray.xcellp2.g
set net_p3 = xarray.xcellp3.g
set net_p4 = xarray.xcellp4.g
set net_p5 = xarray.xcellp5.g
set net_p6 = xarray.xcellp6.g
set net_p7 = xarray.xcellp7.g
set net_p8 = xarray.xcellp8.g
set net_p9 = xarray.xcellp9.g
set net_p10 = xarray.xcellp10.g
set net_p11 = xarray.xcellp11.g
set net_p12 = xarray.xcellp12.g
set net_p13 = xarray.xcellp13.g
set net_p14 = xarray.xcellp14.g
set net_pl2 = xarray.xcellpl2.g
set net_pl1 = xarray.xcellpl1.g
set net_pl0 = xarray.xcellpl0.g
set net_n0 = xarray.xcelln0.g
set net_n1 = xarray.xcelln1.g
set net_n2 = xarray.xcelln2.g
set net_n3 = xarray.xcelln3.g
set net_n4 = xarray.xcelln4.g
set net_n5 = xarray.xcelln5.g
set net_n6 = xarray.xcelln6.g
set net_n7 = xarray.xcelln7.g
set net_n8 = xarray.xcelln8.g
set net_n9 = xarray.xcelln9.g
set net_n10 = xarray.xcelln10.g
set net_n11 = xarray.xcelln11.g
set net_n12 = xarray.xcelln12.g
set net_n13 = xarray.xcelln13.g
set net_n14 = xarray.xcelln14.g
set net_nl2 = xarray.xcellnl2.g
set net_nl1 = xarray.xcellnl1.g
set net_nl0 = xarray.xcellnl0.g
save v(clkmon) v(ready) v(xdut.xcore.logp) v(xdut.xcore.logn) v(xdut.xcore.$net_p0) v(xdut.xcore.$net_p1) v(xdut.xcore.$net_p2) v(xdut.xcore.$net_p3) v(xdut.xcore.$net_p4) v(xdut.xcore.$net_p5) v(xdut.xcore.$net_p6) v(xdut.xcore.$net_p7) v(xdut.xcore.$net_p8) v(xdut.xcore.$net_p9) v(xdut.xcore.$net_p10) v(xdut.xcore.$net_p11) v(xdut.xcore.$net_p12) v(xdut.xcore.$net_p13) v(xdut.xcore.$net_p14) v(xdut.xcore.$net_pl2) v(xdut.xcore.$net_pl1) v(xdut.xcore.$net_pl0) v(xdut.xcore.$net_n0) v(xdut.xcore.$net_n1) v(xdut.xcore.$net_n2) v(xdut.xcore.$net_n3) v(xdut.xcore.$net_n4) v(xdut.xcore.$net_n5) v(xdut.xcore.$net_n6) v(xdut.xcore.$net_n7) v(xdut.xcore.$net_n8) v(xdut.xcore.$net_n9) v(xdut.xcore.$net_n10) v(xdut.xcore.$net_n11) v(xdut.xcore.$net_n12) v(xdut.xcore.$net_n13) v(xdut.xcore.$net_n14) v(xdut.xcore.$net_nl2) v(xdut.xcore.$net_nl1) v(xdut.xcore.$net_nl0)
run
set wr_singlescale
set wr_vecnames

* Write the gates under the same names for both forms of the array
let gate_p0 = v(xdut.xcore.$net_p0)
let gate_p1 = v(xdut.xcore.$net_p1)
let gate_p2 = v(xdut.xcore.$net_p2)
let gate_p3 = v(xdut.xcore.$net_p3)
let gate_p4 = v(xdut.xcore.$net_p4)
let gate_p5 = v(xdut.xcore.$net_p5)
let gate_p6 = v(xdut.xcore.$net_p6)
let gate_p7 = v(xdut.xcore.$net_p7)
let gate_p8 = v(xdut.xcore.$net_p8)
let gate_p9 = v(xdut.xcore.$net_p9)
let gate_p10 = v(xdut.xcore.$net_p10)
let gate_p11 = v(xdut.xcore.$net_p11)
let gate_p12 = v(xdut.xcore.$net_p12)
let gate_p13 = v(xdut.xcore.$net_p13)
let gate_p14 = v(xdut.xcore.$net_p14)
let gate_pl2 = v(xdut.xcore.$net_pl2)
let gate_pl1 = v(xdut.xcore.$net_pl1)
let gate_pl0 = v(xdut.xcore.$net_pl0)
let gate_n0 = v(xdut.xcore.$net_n0)
let gate_n1 = v(xdut.xcore.$net_n1)
let gate_n2 = v(xdut.xcore.$net_n2)
let gate_n3 = v(xdut.xcore.$net_n3)
let gate_n4 = v(xdut.xcore.$net_n4)
let gate_n5 = v(xdut.xcore.$net_n5)
let gate_n6 = v(xdut.xcore.$net_n6)
let gate_n7 = v(xdut.xcore.$net_n7)
let gate_n8 = v(xdut.xcore.$net_n8)
let gate_n9 = v(xdut.xcore.$net_n9)
let gate_n10 = v(xdut.xcore.$net_n10)
let gate_n11 = v(xdut.xcore.$net_n11)
let gate_n12 = v(xdut.xcore.$net_n12)
let gate_n13 = v(xdut.xcore.$net_n13)
let gate_n14 = v(xdut.xcore.$net_n14)
let gate_nl2 = v(xdut.xcore.$net_nl2)
let gate_nl1 = v(xdut.xcore.$net_nl1)
let gate_nl0 = v(xdut.xcore.$net_nl0)
wrdata function.txt v(clkmon) v(ready) v(xdut.xcore.logp) v(xdut.xcore.logn) gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_p6 gate_p7 gate_p8 gate_p9 gate_p10 gate_p11 gate_p12 gate_p13 gate_p14 gate_pl2 gate_pl1 gate_pl0 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 gate_n6 gate_n7 gate_n8 gate_n9 gate_n10 gate_n11 gate_n12 gate_n13 gate_n14 gate_nl2 gate_nl1 gate_nl0
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
