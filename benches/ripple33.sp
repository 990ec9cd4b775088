dubhe-polar spur from 50 mV 10 MHz ripple on VDD33 at half-scale code

.options num_threads=1 reltol=2e-3
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_ctrl_cosim.spice
.include ../spice/dpa_half.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar_cosim.spice
.include lib/digital_inputs.spice
.model vectors d_source(input_file="$ROOT/benches/vectors/half.vec")
.param ripple33=50m

* device under test, settle strap 16 clocks
xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn pdlogic dubhe_polar_cosim

* quadrature mixers at the carrier and both sidebands, one ripple period from 160 ns
bcos0 mix0c 0 v={v(rfout)*cos(2*3.14159265*fcarrier*time)}
bsin0 mix0s 0 v={v(rfout)*sin(2*3.14159265*fcarrier*time)}
bcosu mixuc 0 v={v(rfout)*cos(2*3.14159265*(fcarrier+fripple)*time)}
bsinu mixus 0 v={v(rfout)*sin(2*3.14159265*(fcarrier+fripple)*time)}
bcosl mixlc 0 v={v(rfout)*cos(2*3.14159265*(fcarrier-fripple)*time)}
bsinl mixls 0 v={v(rfout)*sin(2*3.14159265*(fcarrier-fripple)*time)}

.tran 20p 260n
.control
save v(mix0c) v(mix0s) v(mixuc) v(mixus) v(mixlc) v(mixls)
run
meas tran carrier_c integ v(mix0c) from=160n to=260n
meas tran carrier_s integ v(mix0s) from=160n to=260n
meas tran upper_c integ v(mixuc) from=160n to=260n
meas tran upper_s integ v(mixus) from=160n to=260n
meas tran lower_c integ v(mixlc) from=160n to=260n
meas tran lower_s integ v(mixls) from=160n to=260n
let carrier = sqrt(carrier_c^2 + carrier_s^2)
let upper_dbc = 20*log10(sqrt(upper_c^2 + upper_s^2)/carrier)
let lower_dbc = 20*log10(sqrt(lower_c^2 + lower_s^2)/carrier)
let spur_dbc = upper_dbc
if lower_dbc > upper_dbc
  let spur_dbc = lower_dbc
end
print upper_dbc lower_dbc spur_dbc
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
