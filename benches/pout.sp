dubhe-polar output power at full code, gate-level logic

.options num_threads=1 reltol=5e-3
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../build/logic/dubhe_ctrl_gates.spice
.include ../spice/dpa_half.spice
.include ../spice/dubhe_polar_core.spice
.include ../spice/dubhe_polar.spice
.include lib/analog_inputs.spice
.include vectors/full_code.spice

* device under test, settle strap 16 clocks
xdut vdd18 vdd33 vss lop lon clk code0 code1 code2 code3 code4 code5 code6 pd settle0 settle1 ready
+ outp outn dubhe_polar

* quadrature mixers at the carrier, integrated over 30 periods from 160 ns
bcos mixc 0 v={v(rfout)*cos(2*3.14159265*fcarrier*time)}
bsin mixs 0 v={v(rfout)*sin(2*3.14159265*fcarrier*time)}

.tran 20p 194n
.control
save v(mixc) v(mixs) i(vsup18) i(vsup33) i(vfeed) v(outp) v(outn) v(sup33) v(sup18)
run
meas tran inphase integ v(mixc) from=160n to=193.333n
meas tran quadrature integ v(mixs) from=160n to=193.333n
meas tran i18 avg i(vsup18) from=160n to=193.333n
meas tran i33 avg i(vsup33) from=160n to=193.333n
meas tran ifeed avg i(vfeed) from=160n to=193.333n
meas tran vpeakp max v(outp) from=160n to=193.333n
meas tran vpeakn max v(outn) from=160n to=193.333n
meas tran v33 avg v(sup33) from=160n to=193.333n
meas tran v18 avg v(sup18) from=160n to=193.333n
let window = 33.333e-9
let amplitude = 2*sqrt(inphase^2 + quadrature^2)/window
let pout_mw = amplitude^2/(2*50)*1e3
let pout_dbm = 10*log10(pout_mw)
let pdc_mw = -(i18*v18 + i33*v33)*1e3
let de_pct = 100*pout_mw/(ifeed*v33*1e3)
let vdrain_peak_v = vpeakp
if vpeakn > vpeakp
  let vdrain_peak_v = vpeakn
end
print pout_dbm pdc_mw de_pct vdrain_peak_v
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
