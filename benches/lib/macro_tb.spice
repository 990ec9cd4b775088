* Common testbench around the macro: supplies, package, carriers and load

* Each deck sets its own reltol: 5e-4 where a spur is measured, 5e-3 for power, linearity and
* settling, 1e-2 for gate pulse timing and the wake-up. Device bypass stays off, because with it
* on the high-impedance bias nodes drift numerically under the carrier.
.options klu abstol=1e-10 vntol=1e-5 trtol=12 bypass=0
.param fcarrier=0.9e9 fclock=112.5e6 carrier_dbm=0
.param ripple18=0 ripple33=0 fripple=10e6

* supplies through the package, 1 nH and 0.2 ohm
vsup18 sup18 0 dc {vdd} sin({vdd} {ripple18} {fripple} 0 0 0)
lpkg18 sup18 pkg18 1n
rpkg18 pkg18 vdd18 0.2
vsup33 sup33 0 dc {vdd33} sin({vdd33} {ripple33} {fripple} 0 0 0)
lpkg33 sup33 pkg33 1n
rpkg33 pkg33 vdd33 0.2

* chip ground to the board ground (node 0) through three bond wires in parallel
lgnd1 vss gnd1 0.33n
rgnd1 gnd1 0 0.07
lgnd2 vss gnd2 0.33n
rgnd2 gnd2 0 0.07
lgnd3 vss gnd3 0.33n
rgnd3 gnd3 0 0.07

* complementary carriers, 0 dBm available from 50 ohm each
.param carrier_peak={2*sqrt(2*50*1e-3*10**(carrier_dbm/10))}
vlop lopsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 0)
rlop lopsrc lop 50
vlon lonsrc 0 dc 0 sin(0 {carrier_peak} {fcarrier} 0 0 180)
rlon lonsrc lon 50

* balun and 50 ohm load on the board ground, fed from the board's 3.3 V through a current sense
vfeed sup33 feed 0
xbalun outp outn feed rfout 0 balun
