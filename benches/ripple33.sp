dubhe-polar spur from 50 mV 10 MHz ripple on VDD33 at half-scale code, settled core

* Hold reltol at 5e-4, where the sideband agrees with a run at 2.5e-4 within 0.1 dB. At 2e-3 it
* read 1.7 dB high.
.options num_threads=1 reltol=5e-4
.param code=64
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dubhe_polar_core.spice
.include lib/steady_code.spice
.param ripple33=50m

* quadrature mixers at the carrier and both sidebands
bcos0 mix0c 0 v={v(rfout)*cos(2*3.14159265*fcarrier*time)}
bsin0 mix0s 0 v={v(rfout)*sin(2*3.14159265*fcarrier*time)}
bcosu mixuc 0 v={v(rfout)*cos(2*3.14159265*(fcarrier+fripple)*time)}
bsinu mixus 0 v={v(rfout)*sin(2*3.14159265*(fcarrier+fripple)*time)}
bcosl mixlc 0 v={v(rfout)*cos(2*3.14159265*(fcarrier-fripple)*time)}
bsinl mixls 0 v={v(rfout)*sin(2*3.14159265*(fcarrier-fripple)*time)}

.tran 20p 155n
.control
save v(mix0c) v(mix0s) v(mixuc) v(mixus) v(mixlc) v(mixls) v(sup33) v(rfout)
run

* Keep the output for the spectrum of the datasheet
set wr_singlescale
set wr_vecnames
wrdata ripple33.txt v(rfout)

* Measure over one ripple period from 55 ns, which holds 89, 90 and 91 periods of the three tones
meas tran carrier_c integ v(mix0c) from=55n to=155n
meas tran carrier_s integ v(mix0s) from=55n to=155n
meas tran upper_c integ v(mixuc) from=55n to=155n
meas tran upper_s integ v(mixus) from=55n to=155n
meas tran lower_c integ v(mixlc) from=55n to=155n
meas tran lower_s integ v(mixls) from=55n to=155n
let carrier = sqrt(carrier_c^2 + carrier_s^2)
let upper_dbc = 20*log10(sqrt(upper_c^2 + upper_s^2)/carrier)
let lower_dbc = 20*log10(sqrt(lower_c^2 + lower_s^2)/carrier)
let spur_dbc = upper_dbc
if lower_dbc > upper_dbc
  let spur_dbc = lower_dbc
end
print upper_dbc lower_dbc spur_dbc

* Show that the ripple is applied
meas tran ripple_pp pp v(sup33) from=55n to=155n
let ripple_mv = ripple_pp/2*1e3
print ripple_mv

let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
