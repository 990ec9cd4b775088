dubhe-polar cell timing: enable arrival swept across two carrier periods

.options num_threads=1
.param vdrv=1.65 vcas=2.2
.param period=1.1111111n step=5p
.param clkper={4*period+step}

* supplies
vdd18 vdd18 0 {vdd}
vdrv vdrv 0 {vdrv}
vcas vcas 0 {vcas}
vout out 0 {vdd33}

* carrier line from the pre-driver, with its line load
vlog logsrc 0 pulse(0 {vdrv} 100p 60p 60p {period/2-60p} {period})
rlog logsrc log 30
clog log 0 300f

* site clock and data: the decoded enable toggles every clock, each edge 5 ps later in carrier phase
vclk clksrc 0 pulse({vdd} 0 {clkper/2} 100p 100p {clkper/2-100p} {clkper})
rclk clksrc clk 50
vrow rowsrc 0 pulse(0 {vdd} {clkper/4} 100p 100p {clkper-100p} {2*clkper})
rrow rowsrc rowf 50

* device under test
xsite rowf 0 0 clk 0 ens vdd18 0 dpa_site
xcell ens log out vcas vdrv 0 dpa_cell units=8
cens ens 0 20f

.tran 20p 2.0u
.control
set wr_singlescale
set wr_vecnames
save v(log) v(xcell.g)
run
wrdata cell_timing.txt v(log) v(xcell.g)
.endc
.end
