dubhe-polar start-up of the cascode bias and the driver supply

.options num_threads=1 reltol=1e-3
.param ramp=1u release=1.5u settle_window=284n carrier=0.9e9

* bias and supply with their loads, as in the core
.subckt supply_case sup33 sup18 pdsrc fastsrc vdrv vcas
lpkg33 sup33 pkg33 1n
rpkg33 pkg33 vdd33 0.2
lpkg18 sup18 pkg18 1n
rpkg18 pkg18 vdd18 0.2
rpd pdsrc pd 50
rfast fastsrc fast 50
xbias vdd33 vdd18 0 pd fast vcas pdh fasth fasthb dpa_bias
xsupply vdd33 0 pdh fasth fasthb vcas vdrv vdrvp dpa_supply

* cascode gates of the 254 units of both halves, their current sources off
cvcas vcas 0 50f
xcascode vdd33 vcas sources 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=254 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsources sources 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=254 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail to the two halves, each loaded by 0.5 mA of static current and an inverter that
* switches 1.5 pF at the carrier, in place of its pre-driver and cell logic
rvdrvp vdrv vdrvp 0.5
rvdrvn vdrv vdrvn 0.5
cvdrv vdrv 0 100f
rstaticp vdrvp 0 3.46k
rstaticn vdrvn 0 3.46k
vcarrier carriersrc 0 pulse(0 {vdd} 0 100p 100p {0.5/carrier-100p} {1/carrier})
rcarrier carriersrc carrier 50
xloadpp switchp carrier vdrvp vdrvp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadpn switchp carrier 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
cswitchp switchp 0 1.5p
xloadnp switchn carrier vdrvn vdrvn sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadnn switchn carrier 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
cswitchn switchn 0 1.5p
.ends

* power-on with PD low: supplies ramp from zero in 1 us. The settle counter starts from its reset
* state, which PD gives when it is high at any time while VDD18 is up, so FAST is high until 32
* code clocks after the ramp.
vpoweron33 poweron33 0 pwl(0 0 {ramp} {vdd33})
vpoweron18 poweron18 0 pwl(0 0 {ramp} {vdd})
vpoweronpd poweronpd 0 0
vpoweronfast poweronfast 0 pwl(0 0 {ramp} {vdd} {ramp+settle_window} {vdd} {ramp+settle_window+100p} 0)
xpoweron poweron33 poweron18 poweronpd poweronfast poweron_vdrv poweron_vcas supply_case

* PD high through the ramp and released at 1.5 us, FAST high for the next 32 code clocks
vrelease33 release33 0 pwl(0 0 {ramp} {vdd33})
vrelease18 release18 0 pwl(0 0 {ramp} {vdd})
vreleasepd releasepd 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+100p} 0)
vreleasefast releasefast 0 pwl(0 0 {release} 0 {release+100p} {vdd} {release+settle_window} {vdd} {release+settle_window+100p} 0)
xrelease release33 release18 releasepd releasefast release_vdrv release_vcas supply_case

.tran 50p 3.5u
.control
save v(poweron_vdrv) v(poweron_vcas) v(release_vdrv) v(release_vcas) v(poweron33) i(vpoweron33)
save @m.xpoweron.xsupply.xmnrc.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrelease.xsupply.xmnrc.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xpoweron.xsupply.xmph.msky130_fd_pr__pfet_g5v0d10v5[id]
run

* current through the replica cascode, the reference current as delivered
let poweron_reference = @m.xpoweron.xsupply.xmnrc.msky130_fd_pr__nfet_g5v0d10v5[id]
let release_reference = @m.xrelease.xsupply.xmnrc.msky130_fd_pr__nfet_g5v0d10v5[id]
let poweron_follower = abs(@m.xpoweron.xsupply.xmph.msky130_fd_pr__pfet_g5v0d10v5[id])

* figures of the settled power-on case
meas tran reference_a avg poweron_reference from=3.3u to=3.5u
meas tran vdrv_v avg v(poweron_vdrv) from=3.3u to=3.5u
meas tran vcas_v avg v(poweron_vcas) from=3.3u to=3.5u
meas tran supply33_a avg i(vpoweron33) from=3.3u to=3.5u
meas tran vdd33_v avg v(poweron33) from=3.3u to=3.5u
meas tran follower_a avg poweron_follower from=3.3u to=3.5u
meas tran vdrv_max_v max v(poweron_vdrv)
meas tran release_vdrv_max_v max v(release_vdrv)
let reference_ua = reference_a*1e6
let bias_power_mw = -(supply33_a + follower_a)*vdd33_v*1e3
let follower_ma = follower_a*1e3
print reference_ua vdrv_v vcas_v follower_ma bias_power_mw vdrv_max_v release_vdrv_max_v

* records for the settling measure, on an even 50 ps grid
linearize poweron_vdrv poweron_vcas poweron_reference release_vdrv release_vcas release_reference
let vdrv = poweron_vdrv
let vcas = poweron_vcas
let reference_current = poweron_reference
set wr_singlescale
set wr_vecnames
wrdata startup_power_on.txt vdrv vcas reference_current
let vdrv = release_vdrv
let vcas = release_vcas
let reference_current = release_reference
wrdata startup_release.txt vdrv vcas reference_current
.endc
.end
