dubhe-polar output power at full code for the model agreement, settled core

.options num_threads=1 reltol=5e-3
.param code=127
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../spice/dpa_array_wired.spice
.include ../spice/dubhe_polar_core.spice
.include lib/steady_code.spice

* quadrature mixers at the carrier
bcos mixc 0 v={v(rfout)*cos(2*3.14159265*fcarrier*time)}
bsin mixs 0 v={v(rfout)*sin(2*3.14159265*fcarrier*time)}

.tran 20p 85n
.control
save v(mixc) v(mixs) v(xcore.vdrv) v(xcore.vcas)
run

* Measure over 27 carrier periods from 55 ns
meas tran inphase integ v(mixc) from=55n to=85n
meas tran quadrature integ v(mixs) from=55n to=85n
let window = 30e-9
let amplitude = 2*sqrt(inphase^2 + quadrature^2)/window
let pout_dbm = 10*log10(amplitude^2/(2*50)*1e3)
print pout_dbm

* Compare the carrier and the bias nodes over the first and last 9 periods
meas tran first_inphase integ v(mixc) from=55n to=65n
meas tran first_quadrature integ v(mixs) from=55n to=65n
meas tran last_inphase integ v(mixc) from=75n to=85n
meas tran last_quadrature integ v(mixs) from=75n to=85n
let first_amplitude = sqrt(first_inphase^2 + first_quadrature^2)
let last_amplitude = sqrt(last_inphase^2 + last_quadrature^2)
let settled_pct = 100*abs(last_amplitude/first_amplitude - 1)
meas tran vdrv_first avg v(xcore.vdrv) from=55n to=65n
meas tran vdrv_last avg v(xcore.vdrv) from=75n to=85n
meas tran vcas_first avg v(xcore.vcas) from=55n to=65n
meas tran vcas_last avg v(xcore.vcas) from=75n to=85n
let vdrv_drift_mv = (vdrv_last - vdrv_first)*1e3
let vcas_drift_mv = (vcas_last - vcas_first)*1e3
print settled_pct vdrv_drift_mv vcas_drift_mv

let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
