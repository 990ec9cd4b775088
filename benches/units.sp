dubhe-polar current per unit of the four cell weights and the replica

.options num_threads=1 reltol=1e-3
.param swing_tt=1.6 unit_tt=113u conduction_mean=0.81

* supplies through the package
vsup33 sup33 0 {vdd33}
lpkg33 sup33 pkg33 1n
rpkg33 pkg33 vdd33 0.2
vsup18 sup18 0 {vdd}
lpkg18 sup18 pkg18 1n
rpkg18 pkg18 vdd18 0.2

* controls from 50 ohm, bias running
vpd pdsrc 0 0
rpd pdsrc pd 50
vfast fastsrc 0 0
rfast fastsrc fast 50
xbias vdd33 vdd18 0 pd fast vcas pdh fasth fasthb dpa_bias
xsupply vdd33 0 pdh fasth fasthb vcas vdrv vdrvp dpa_supply

* rail distribution to the two halves, as in the core; the replica senses the P half
rvdrvp vdrv vdrvp 0.5
rvdrvn vdrv vdrvn 0.5
cvdrv vdrv 0 100f

* rail load of the two pre-drivers and the cell logic: 4.5 mA average in the resistor and the
* 0.9 GHz part as a sine that starts at zero. The operating point then carries the full average
* load, because the supply loop needs microseconds to follow a step in it.
rrailp vdrvp 0 760
irailp vdrvp 0 sin(0 2.25m 0.9e9)
rrailn vdrvn 0 760
irailn vdrvn 0 sin(0 2.25m 0.9e9 0 0 180)

* enable high, carrier clocked a few times to store it and then held at the rail
vens enssrc 0 {vdd}
rens enssrc ens 50
vlog logsrc 0 pulse(0 1.65 1n 60p 60p 0.5n 1.1111n 4)
rlog logsrc logp 30
blog log 0 v={v(logp) < 0.1 && time > 5n ? v(vdrvn) : v(logp)}

* cells of 1, 2, 4 and 8 units on the N half, away from the sense point, their drains at the mean level of OUT during the on pulse
* The balun answers the cell current with a swing in proportion to it (1.6 V peak at tt at full
* code), and the drain spends the pulse near the trough, at 0.81 of the peak below VDD33.
bdrainon drainon 0 v={vdd33} - conduction_mean*swing_tt*i(vout8)/(8*unit_tt)
vout1 drainon out1 0
vout2 drainon out2 0
vout4 drainon out4 0
vout8 drainon out8 0
xcell1 ens log out1 vcas vdrvn 0 dpa_cell units=1
xcell2 ens log out2 vcas vdrvn 0 dpa_cell units=2
xcell4 ens log out4 vcas vdrvn 0 dpa_cell units=4
xcell8 ens log out8 vcas vdrvn 0 dpa_cell units=8

.tran 10p 40n
.control
save i(vout1) i(vout2) i(vout4) i(vout8) v(vdrv) v(vdrvp) v(vdrvn) v(vcas) v(xcell8.d) v(xsupply.reference) v(xsupply.follower_gate)
save @m.xsupply.xmnr1.msky130_fd_pr__nfet_01v8[id] @m.xsupply.xmnr2.msky130_fd_pr__nfet_01v8[id]
save @m.xsupply.xmnr3.msky130_fd_pr__nfet_01v8[id]
run

* average over the last 20 ns, 18 carrier periods
meas tran i1 avg i(vout1) from=20n to=40n
meas tran i2 avg i(vout2) from=20n to=40n
meas tran i4 avg i(vout4) from=20n to=40n
meas tran i8 avg i(vout8) from=20n to=40n
meas tran ir1 avg @m.xsupply.xmnr1.msky130_fd_pr__nfet_01v8[id] from=20n to=40n
meas tran ir2 avg @m.xsupply.xmnr2.msky130_fd_pr__nfet_01v8[id] from=20n to=40n
meas tran ir3 avg @m.xsupply.xmnr3.msky130_fd_pr__nfet_01v8[id] from=20n to=40n
meas tran vdrv_v avg v(vdrv) from=20n to=40n
meas tran rail_v avg v(vdrvn) from=20n to=40n
meas tran sense_v avg v(vdrvp) from=20n to=40n
meas tran vcas_v avg v(vcas) from=20n to=40n
meas tran drain_v avg v(xcell8.d) from=20n to=40n
meas tran early_v avg v(vdrv) from=20n to=30n
meas tran late_v avg v(vdrv) from=30n to=40n
meas tran gate_early avg v(xsupply.follower_gate) from=20n to=30n
meas tran gate_late avg v(xsupply.follower_gate) from=30n to=40n

* current per unit of each weight and of the replica
let units = vector(5)
let units[0] = i1
let units[1] = i2/2
let units[2] = i4/4
let units[3] = i8/8
let units[4] = (ir1 + ir2 + ir3)/3
let unit_current_ua = mean(units)*1e6
let replica_unit_ua = units[4]*1e6
let reference_ua = (ir1 + ir2 + ir3)*1e6
let unit_spread_pct = 100*(vecmax(units) - vecmin(units))/mean(units)
let weight_spread_pct = 100*(vecmax(units[0,3]) - vecmin(units[0,3]))/mean(units[0,3])
print unit_current_ua replica_unit_ua reference_ua unit_spread_pct weight_spread_pct

* rail at the cells against the replica gate on the other half
let vdrv_offset_signed_mv = 1000*(rail_v - sense_v)
let vdrv_offset_mv = abs(vdrv_offset_signed_mv)
print vdrv_offset_signed_mv vdrv_offset_mv

* drift of VDRV and of the follower gate across the window
let vdrv_drift_mv = 1000*abs(late_v - early_v)
let gate_drift_mv = 1000*abs(gate_late - gate_early)
print vdrv_drift_mv gate_drift_mv
.endc
.end
