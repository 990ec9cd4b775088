dubhe-polar output power at full code, settled core with the gate-level logic beside it

.options num_threads=1 reltol=5e-3
.param code=127
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../build/logic/dubhe_ctrl_gates.spice
.include ../spice/dubhe_polar_core.spice
.include lib/steady_code.spice
.include lib/gate_logic.spice

* quadrature mixers at the carrier
bcos mixc 0 v={v(rfout)*cos(2*3.14159265*fcarrier*time)}
bsin mixs 0 v={v(rfout)*sin(2*3.14159265*fcarrier*time)}

.csparam carrier={fcarrier}
.tran 20p 79.45n
.control
* Name the gate below the core through a variable, because signoff renames an inner net of the
* extracted array only where its path begins with xarray
set gate_p0 = xarray.xcellp0.g
save v(mixc) v(mixs) i(vsup18) i(vsup33) i(vfeed) v(outp) v(outn) v(sup33) v(sup18) v(vss)
save v(xcore.vdrv) v(xcore.vdrvp) v(xcore.vdrvn) v(xcore.vcas) v(xcore.$gate_p0)
run

* Measure over 40 carrier periods and 5 code clocks from 35 ns
let start = 35e-9
let stop = start + 40/carrier
let head = start + 18/carrier
let tail = stop - 18/carrier
meas tran inphase integ v(mixc) from=$&start to=$&stop
meas tran quadrature integ v(mixs) from=$&start to=$&stop
meas tran i18 avg i(vsup18) from=$&start to=$&stop
meas tran i33 avg i(vsup33) from=$&start to=$&stop
meas tran ifeed avg i(vfeed) from=$&start to=$&stop
meas tran vpeakp max v(outp) from=$&start to=$&stop
meas tran vpeakn max v(outn) from=$&start to=$&stop
meas tran v33 avg v(sup33) from=$&start to=$&stop
meas tran v18 avg v(sup18) from=$&start to=$&stop
let window = stop - start
let amplitude = 2*sqrt(inphase^2 + quadrature^2)/window
let pout_mw = amplitude^2/(2*50)*1e3
let pout_dbm = 10*log10(pout_mw)
let pdc_mw = -(i18*v18 + i33*v33)*1e3
let stage_mw = ifeed*v33*1e3
let de_pct = 100*pout_mw/stage_mw
let vdrain_peak_v = vpeakp
if vpeakn > vpeakp
  let vdrain_peak_v = vpeakn
end
print pout_dbm pdc_mw stage_mw de_pct vdrain_peak_v

* Compare the carrier over the first and last 18 periods of the window
meas tran first_inphase integ v(mixc) from=$&start to=$&head
meas tran first_quadrature integ v(mixs) from=$&start to=$&head
meas tran last_inphase integ v(mixc) from=$&tail to=$&stop
meas tran last_quadrature integ v(mixs) from=$&tail to=$&stop
let first_amplitude = sqrt(first_inphase^2 + first_quadrature^2)
let last_amplitude = sqrt(last_inphase^2 + last_quadrature^2)
let settled_pct = 100*abs(last_amplitude/first_amplitude - 1)
let turn_sin = (first_inphase*last_quadrature - first_quadrature*last_inphase)/(first_amplitude*last_amplitude)
let turn_cos = (first_inphase*last_inphase + first_quadrature*last_quadrature)/(first_amplitude*last_amplitude)
let settled_mrad = 1000*atan(abs(turn_sin)/turn_cos)
if turn_cos < 0
  let settled_mrad = 1000*(pi - atan(abs(turn_sin)/abs(turn_cos)))
end
print settled_pct settled_mrad

* Show the bias nodes flat: their mean over the first and last 18 periods
meas tran vdrv_first avg v(xcore.vdrv) from=$&start to=$&head
meas tran vdrv_last avg v(xcore.vdrv) from=$&tail to=$&stop
meas tran vcas_first avg v(xcore.vcas) from=$&start to=$&head
meas tran vcas_last avg v(xcore.vcas) from=$&tail to=$&stop
let vdrv_drift_mv = (vdrv_last - vdrv_first)*1e3
let vcas_drift_mv = (vcas_last - vcas_first)*1e3
print vdrv_drift_mv vcas_drift_mv

* VDRV rail current, from the drop across the distribution resistors of both halves
let drop_p = v(xcore.vdrv) - v(xcore.vdrvp)
let drop_n = v(xcore.vdrv) - v(xcore.vdrvn)
meas tran vdrv_dropp avg drop_p from=$&start to=$&stop
meas tran vdrv_dropn avg drop_n from=$&start to=$&stop
let vdrv_ma = (vdrv_dropp + vdrv_dropn)/0.5*1e3
print vdrv_ma

* Bounce of the chip ground and the bias nodes against the board ground
meas tran vss_pp pp v(vss) from=$&start to=$&stop
meas tran vdrv_pp pp v(xcore.vdrv) from=$&start to=$&stop
meas tran vcas_pp pp v(xcore.vcas) from=$&start to=$&stop
let vss_bounce_mv = vss_pp*1e3
let vdrv_bounce_mv = vdrv_pp*1e3
let vcas_bounce_mv = vcas_pp*1e3
print vss_bounce_mv vdrv_bounce_mv vcas_bounce_mv

* Gate duty of cell 0 of the P half over one period, at half its swing
meas tran gate_high max v(xcore.$gate_p0) from=$&tail to=$&stop
meas tran gate_low min v(xcore.$gate_p0) from=$&tail to=$&stop
let gate_half = (gate_high + gate_low)/2
meas tran gate_up when v(xcore.$gate_p0)=$&gate_half rise=1 from=$&tail
meas tran gate_down when v(xcore.$gate_p0)=$&gate_half fall=1 from=$&gate_up
meas tran gate_next when v(xcore.$gate_p0)=$&gate_half rise=2 from=$&tail
let duty_pct = 100*(gate_down - gate_up)/(gate_next - gate_up)
print duty_pct

let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
