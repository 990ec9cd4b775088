dubhe-polar power-down current with carrier and clock running, gate-level logic

.options num_threads=1 reltol=5e-3
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../build/logic/dubhe_ctrl_gates.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar.spice
.include lib/analog_inputs.spice
.include vectors/full_code.spice

* power-down held for the whole run
.param pd_initial=1 pd_release=1

xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn dubhe_polar

.tran 20p 65n
.control
* Name the drains below the core through variables, because signoff renames an inner net of the
* extracted array only where its path begins with xarray
set drain_p0 = xarray.xcellp0.d
set drain_pl0 = xarray.xcellpl0.d
set drain_n0 = xarray.xcelln0.d
set drain_nl0 = xarray.xcellnl0.d
save i(vsup18) i(vsup33) v(xdut.xcore.$drain_p0) v(xdut.xcore.$drain_pl0) v(xdut.xcore.$drain_n0) v(xdut.xcore.$drain_nl0)
run

* Average over five clock periods from 20 ns
meas tran i18 avg i(vsup18) from=20n to=64.444n
meas tran i33 avg i(vsup33) from=20n to=64.444n
let ipd18_ua = -i18*1e6
let ipd33_ua = -i33*1e6
let ipd_ua = ipd18_ua + ipd33_ua
print ipd_ua ipd18_ua ipd33_ua
* highest drain voltage on a current-source device, largest and smallest cell of each half
meas tran drainp0 max v(xdut.xcore.$drain_p0) from=20n to=64.444n
meas tran drainpl0 max v(xdut.xcore.$drain_pl0) from=20n to=64.444n
meas tran drainn0 max v(xdut.xcore.$drain_n0) from=20n to=64.444n
meas tran drainnl0 max v(xdut.xcore.$drain_nl0) from=20n to=64.444n
let pd_drain_max_v = drainp0
if drainpl0 > pd_drain_max_v
  let pd_drain_max_v = drainpl0
end
if drainn0 > pd_drain_max_v
  let pd_drain_max_v = drainn0
end
if drainnl0 > pd_drain_max_v
  let pd_drain_max_v = drainnl0
end
print pd_drain_max_v
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
