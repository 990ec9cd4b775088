* Common testbench around the macro: supplies, carriers, clock, straps and load

* Loosen the truncation error control: with reltol 2e-3 and trtol 12 the whole circuit
* takes 2.3 times fewer iterations than with the defaults, and gate pulses, amplitudes and
* spurs stay within the resolution that the rows need.
.options klu reltol=2e-3 abstol=1e-10 vntol=1e-5 trtol=12 bypass=1
.param vdd=1.8 vdd33=3.3
.param fcarrier=0.9e9 fclock=112.5e6 carrier_dbm=0
.param ripple18=0 ripple33=0 fripple=10e6
.param pd_initial=0 pd_start=1n pd_release=2n settle_low=0 settle_high=0

* supplies through the package, 1 nH and 0.2 ohm
vsup18 sup18 0 dc {vdd} sin(0 {ripple18} {fripple} 0 0 0)
lpkg18 sup18 pkg18 1n
rpkg18 pkg18 vdd18 0.2
vsup33 sup33 0 dc {vdd33} sin(0 {ripple33} {fripple} 0 0 0)
lpkg33 sup33 pkg33 1n
rpkg33 pkg33 vdd33 0.2
lpkgss 0 pkgss 1n
rpkgss pkgss vss 0.2

* complementary carriers, 0 dBm available from 50 ohm each
.param carrier_peak={2*sqrt(2*50*1e-3*10**(carrier_dbm/10))}
vlop lopsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 0)
rlop lopsrc lop 50
vlon lonsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 180)
rlon lonsrc lon 50

* code clock, 100 ps edges from 50 ohm, first rising edge at half a period
vclk clksrc 0 pulse(0 {vdd} {0.5/fclock} 100p 100p {0.5/fclock-100p} {1/fclock})
rclk clksrc clk 50

* power-down pulse from pd_start to pd_release, which resets the logic; the bias starts
* from its settled operating point unless pd_initial is 1
vpd pdsrc 0 pwl(0 {pd_initial*vdd} {pd_start} {pd_initial*vdd} {pd_start+100p} {vdd} {pd_release} {vdd} {pd_release+100p} 0)
rpd pdsrc pd 50

* settle strap
vset0 set0src 0 dc {settle_low*vdd}
rset0 set0src settle0 50
vset1 set1src 0 dc {settle_high*vdd}
rset1 set1src settle1 50

* balun and 50 ohm load, fed from the board's 3.3 V through a current sense
vfeed sup33 feed 0
xbalun outp outn feed rfout 0 balun
