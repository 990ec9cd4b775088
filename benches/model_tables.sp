dubhe-polar model tables, staircase of the 128 codes on the output stage and balun

.options num_threads=1 reltol=5e-3
.options klu abstol=1e-10 vntol=1e-5 trtol=12 bypass=0
.include lib/balun.spice
.include ../spice/dpa_half.spice
.param fcarrier=0.9e9 carrier_dbm=0

* Each code holds three carrier periods. A code change dips VDRV by about 3 mV for one to two
* periods, so with two periods a code the table read low after each thermometer step.
.param code_periods=3 fast_end=45n enable_phase=0.19n
.param hold={code_periods/fcarrier}
.param start={fast_end+5n+enable_phase}
.param edge=100p

* supplies at the corner, no package
vsup18 vdd18 0 dc {vdd}
vsup33 vdd33 0 dc {vdd33}

* complementary carriers, 0 dBm available from 50 ohm each
.param carrier_peak={2*sqrt(2*50*1e-3*10**(carrier_dbm/10))}
vlop lopsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 0)
rlop lopsrc lop 50
vlon lonsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 180)
rlon lonsrc lon 50

* Bias from the real dpa_bias and dpa_supply, with fast-settle closed until fast_end as in the
* settled benches, so that VCAS and VDRV sit at their loaded levels before the first code.
vpd pdsrc 0 dc 0
rpd pdsrc pd 50
vfast fastsrc 0 pwl(0 {vdd} {fast_end} {vdd} {fast_end+edge} 0)
rfast fastsrc fast 50
xbias vdd33 vdd18 0 pd fast vcas pdh fasth fasthb dpa_bias
xsupply vdd33 0 pdh fasth fasthb vcas vdrv vdrvp dpa_supply
rvcasp vcas vcasp 2
rvcasn vcas vcasn 2
.include lib/vdrv_preload.spice
xpreload vdrv vdrv_preload
rvdrvp vdrv vdrvp 0.5
rvdrvn vdrv vdrvn 0.5
cvcas vcas 0 50f
cvdrv vdrv 0 100f

* Step the code from 0 to 127, one code every hold from start. The enables change half a
* period after a falling edge of LOG at tt (enable_phase), so that each cell stores its new
* enable on the next falling edge with half a period of margin at every corner.
.param full={1000*hold}
vensl0 ensl0src 0 pulse(0 {vdd} {start+hold} {edge} {edge} {hold-edge} {2*hold})
rensl0 ensl0src ensl0 50
vensl1 ensl1src 0 pulse(0 {vdd} {start+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
rensl1 ensl1src ensl1 50
vensl2 ensl2src 0 pulse(0 {vdd} {start+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
rensl2 ensl2src ensl2 50
vens0 ens0src 0 pulse(0 {vdd} {start+8*hold} {edge} {edge} {full} {2*full})
rens0 ens0src ens0 50
vens1 ens1src 0 pulse(0 {vdd} {start+16*hold} {edge} {edge} {full} {2*full})
rens1 ens1src ens1 50
vens2 ens2src 0 pulse(0 {vdd} {start+24*hold} {edge} {edge} {full} {2*full})
rens2 ens2src ens2 50
vens3 ens3src 0 pulse(0 {vdd} {start+32*hold} {edge} {edge} {full} {2*full})
rens3 ens3src ens3 50
vens4 ens4src 0 pulse(0 {vdd} {start+40*hold} {edge} {edge} {full} {2*full})
rens4 ens4src ens4 50
vens5 ens5src 0 pulse(0 {vdd} {start+48*hold} {edge} {edge} {full} {2*full})
rens5 ens5src ens5 50
vens6 ens6src 0 pulse(0 {vdd} {start+56*hold} {edge} {edge} {full} {2*full})
rens6 ens6src ens6 50
vens7 ens7src 0 pulse(0 {vdd} {start+64*hold} {edge} {edge} {full} {2*full})
rens7 ens7src ens7 50
vens8 ens8src 0 pulse(0 {vdd} {start+72*hold} {edge} {edge} {full} {2*full})
rens8 ens8src ens8 50
vens9 ens9src 0 pulse(0 {vdd} {start+80*hold} {edge} {edge} {full} {2*full})
rens9 ens9src ens9 50
vens10 ens10src 0 pulse(0 {vdd} {start+88*hold} {edge} {edge} {full} {2*full})
rens10 ens10src ens10 50
vens11 ens11src 0 pulse(0 {vdd} {start+96*hold} {edge} {edge} {full} {2*full})
rens11 ens11src ens11 50
vens12 ens12src 0 pulse(0 {vdd} {start+104*hold} {edge} {edge} {full} {2*full})
rens12 ens12src ens12 50
vens13 ens13src 0 pulse(0 {vdd} {start+112*hold} {edge} {edge} {full} {2*full})
rens13 ens13src ens13 50
vens14 ens14src 0 pulse(0 {vdd} {start+120*hold} {edge} {edge} {full} {2*full})
rens14 ens14src ens14 50

* enable wires to the P and N cells, as in the core
cens0 ens0 0 35f
cens1 ens1 0 35f
cens2 ens2 0 35f
cens3 ens3 0 35f
cens4 ens4 0 35f
cens5 ens5 0 35f
cens6 ens6 0 35f
cens7 ens7 0 35f
cens8 ens8 0 35f
cens9 ens9 0 35f
cens10 ens10 0 35f
cens11 ens11 0 35f
cens12 ens12 0 35f
cens13 ens13 0 35f
cens14 ens14 0 35f
censl2 ensl2 0 35f
censl1 ensl1 0 35f
censl0 ensl0 0 35f

* the two halves into the balun, fed from VDD33
xhalfp lop ens0 ens1 ens2 ens3 ens4 ens5 ens6 ens7 ens8 ens9 ens10 ens11 ens12 ens13 ens14 ensl2 ensl1 ensl0
+ outp vcasp vdrvp 0 dpa_half
xhalfn lon ens0 ens1 ens2 ens3 ens4 ens5 ens6 ens7 ens8 ens9 ens10 ens11 ens12 ens13 ens14 ensl2 ensl1 ensl0
+ outn vcasn vdrvn 0 dpa_half
vfeed vdd33 feed 0
xbalun outp outn feed rfout 0 balun

.tran 20p {start+128.5*hold}
.control
save v(outp) v(outn) v(vdrv) v(vcas) v(ensl0)
run
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(outp) v(outn) v(vdrv) v(vcas) v(ensl0)
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
