dubhe-polar cell timing: enable arrival swept across one carrier period on a driven carrier line

.options num_threads=1 reltol=5e-3
.param vdrv=1.65 vcas={0.75*vdd33}
.param fcarrier=0.9e9 carrier_dbm=0
.param period={1/fcarrier} step=5p
.param clkper={2*period+step}
.param carrier_peak={2*sqrt(2*50*1e-3*10**(carrier_dbm/10))}

* Driver rail from a fixed 1.65 V source, which stands in for dpa_supply, through 1 nH and 0.2 ohm
* with 50 pF of decoupling. The pre-driver and the cells draw through their own ammeters.
vrail railsrc 0 {vdrv}
lrail railsrc railpkg 1n
rrail railpkg vdrv 0.2
cdec vdrv 0 50p
vidriver vdrv vdrv_driver 0
vicells vdrv vdrv_cells 0

* logic supply, cascode gate, drains
vdd18 vdd18 0 {vdd}
vcas vcas 0 {vcas}
vout out 0 {vdd33}

* carrier, 0 dBm from 50 ohm
vin insrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 0)
rin insrc in 50
xdriver in log vdrv_driver 0 dpa_driver

* carrier line of dpa_half
rlog0 log log0 5
clog0 log0 0 25f
rlog1 log0 log1 5
clog1 log1 0 25f
rlog2 log1 log2 5
clog2 log2 0 25f
rlog3 log2 log3 5
clog3 log3 0 25f

* Code clock and decoded enable. The enable toggles every clock, each edge 5 ps later in carrier
* phase, so the 500 ns after the settle time take each of the two edges through one whole carrier
* period in 10 ps steps. The sites start in power-down so that every flip-flop starts from a known
* state.
vclk clksrc 0 pulse({vdd} 0 {clkper/2} 100p 100p {clkper/2-100p} {clkper})
rclk clksrc clk 50
vrow rowsrc 0 pulse(0 {vdd} {clkper/4} 100p 100p {clkper-100p} {2*clkper})
rrow rowsrc rowf 50
vpd pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pdsrc pd 50

* Swept cells of 8, 4, 2 and 1 units on the last section, each with its own site. Each enable
* wire also carries the twin cell of the other half.
xsite8 rowf 0 0 clk pd ens8 vdd18 0 dpa_site
xsite4 rowf 0 0 clk pd ens4 vdd18 0 dpa_site
xsite2 rowf 0 0 clk pd ens2 vdd18 0 dpa_site
xsite1 rowf 0 0 clk pd ens1 vdd18 0 dpa_site
cens8 ens8 0 40f
cens4 ens4 0 40f
cens2 ens2 0 40f
cens1 ens1 0 40f
xcell8 ens8 log3 out vcas vdrv_cells 0 dpa_cell units=8
xcell4 ens4 log3 out vcas vdrv_cells 0 dpa_cell units=4
xcell2 ens2 log3 out vcas vdrv_cells 0 dpa_cell units=2
xcell1 ens1 log3 out vcas vdrv_cells 0 dpa_cell units=1

* Other 14 thermometer cells, one instance with m per row. ngspice 45 scales every device of the
* instance by m, which drew exactly the current of four separate cells in a check at tt.
von on 0 {vdd}
voff off 0 0
xload0 on log0 out vcas vdrv_cells 0 dpa_cell units=8 m=4
xload1 off log1 out vcas vdrv_cells 0 dpa_cell units=8 m=4
xload2 on log2 out vcas vdrv_cells 0 dpa_cell units=8 m=4
xload3on on log3 out vcas vdrv_cells 0 dpa_cell units=8
xload3off off log3 out vcas vdrv_cells 0 dpa_cell units=8

.tran 20p 600n
.control
set wr_singlescale
set wr_vecnames
save v(log3) v(vdrv) v(xdriver.g1) v(xcell8.g) v(xcell4.g) v(xcell2.g) v(xcell1.g) i(vidriver) i(vicells)
run
wrdata cell_timing.txt v(log3) v(vdrv) v(xdriver.g1) v(xcell8.g) v(xcell4.g) v(xcell2.g) v(xcell1.g) i(vidriver) i(vicells)
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
