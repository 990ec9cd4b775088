dubhe-polar current per unit of the four cell weights and the replica

.options num_threads=1

* supplies and controls, bias running
vsup33 vdd33 0 {vdd33}
vsup18 vdd18 0 {vdd}
vpd pd 0 0
vfast fast 0 0
xbias vdd33 vdd18 0 pd fast vcas pdh pdhb fasth fasthb dpa_bias
xsupply vdd33 0 pdh fasth fasthb vdrv dpa_supply
* rail load of the two pre-drivers and the cell logic, about 5 mA
rrail vdrv 0 330

* enable high, carrier clocked a few times to store it and then held high
vens ens 0 {vdd}
vlog logsrc 0 pulse(0 1.65 1n 60p 60p 0.5n 1.1111n 4)
rlog logsrc logp 30
blog log 0 v={v(logp) < 0.1 && time > 5n ? v(vdrv) : v(logp)}

* cells of 1, 2, 4 and 8 units, each drain held at VDD33 through its own ammeter
vout1 vdd33 out1 0
vout2 vdd33 out2 0
vout4 vdd33 out4 0
vout8 vdd33 out8 0
xcell1 ens log out1 vcas vdrv 0 dpa_cell units=1
xcell2 ens log out2 vcas vdrv 0 dpa_cell units=2
xcell4 ens log out4 vcas vdrv 0 dpa_cell units=4
xcell8 ens log out8 vcas vdrv 0 dpa_cell units=8

* copy of the replica at its own gate voltage, to read the reference current per unit
erep repgate 0 xsupply.replica 0 1
vrep repgate repdrain 0
xrep repdrain repgate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 10p 30n
.control
run
meas tran i1 avg i(vout1) from=20n to=30n
meas tran i2 avg i(vout2) from=20n to=30n
meas tran i4 avg i(vout4) from=20n to=30n
meas tran i8 avg i(vout8) from=20n to=30n
meas tran irep avg i(vrep) from=20n to=30n
meas tran vdrv_v avg v(vdrv) from=20n to=30n
meas tran replica_v avg v(xsupply.replica) from=20n to=30n
meas tran vcas_v avg v(vcas) from=20n to=30n
meas tran drain_v avg v(xcell8.d) from=20n to=30n
let units = vector(5)
let units[0] = i1
let units[1] = i2/2
let units[2] = i4/4
let units[3] = i8/8
let units[4] = irep
let unit_current_ua = mean(units)*1e6
let unit_spread_pct = 100*(vecmax(units) - vecmin(units))/mean(units)
let weight_spread_pct = 100*(vecmax(units[0,3]) - vecmin(units[0,3]))/mean(units[0,3])
print unit_current_ua unit_spread_pct weight_spread_pct
.endc
.end
