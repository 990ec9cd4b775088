dubhe-polar array alone: the 8 binary and 15 thermometer codes, one code clock each

.options num_threads=1 reltol=2e-3
.options klu abstol=1e-10 vntol=1e-5 trtol=12
.param fcarrier=0.9e9 fclock=112.5e6
.param rail=1.73 cascode={0.75*vdd33} duty=0.375
.include lib/balun.spice
.include vectors/array_lines.spice

* rails of the cells and the sites, each from the package with its decoupling
vsup18 sup18 0 {vdd}
lpkg18 sup18 pkg18 1n
rpkg18 pkg18 vdd18 0.2
cdec18 vdd18 0 100p
vrail railsrc 0 {rail}
rrail railsrc vdrv 0.5
cdecrail vdrv 0 50p
vcas cassrc 0 {cascode}
rcas cassrc vcas 1k
cdeccas vcas 0 20p

* carrier lines from 30 ohm, 60 ps edges, high for the gate conduction of a cell
vlogp logpsrc 0 pulse(0 {rail} 0 60p 60p {duty/fcarrier-60p} {1/fcarrier})
rlogp logpsrc logp 30
vlogn lognsrc 0 pulse(0 {rail} {0.5/fcarrier} 60p 60p {duty/fcarrier-60p} {1/fcarrier})
rlogn lognsrc logn 30

* gated code clock from 50 ohm, rising with each code and retiming it on its falling edge
vgclk gclksrc 0 pulse(0 {vdd} 0 100p 100p {0.5/fclock-100p} {1/fclock})
rgclk gclksrc gclk 50
vpd pd 0 0

* array and balun
xarray rowf0 rowf1 rowf2 rowf3 rows0 rows1 rows2 rows3 coln0 coln1 coln2 coln3
+ lsb0 lsb1 lsb2 gclk pd logp logn outp outn vcas vcas vdrv vdrv vdd18 0 dpa_array
vsup33 sup33 0 {vdd33}
xbalun outp outn sup33 rfout 0 balun

.tran 20p 230n
.control
save v(rfout) i(vrail)
run
set wr_singlescale
set wr_vecnames
wrdata array.txt v(rfout)

* average rail current over six carrier periods of the last code (120)
meas tran vdrv_avg avg i(vrail) from=219.9n to=226.5667n
let vdrv_ma = -1000 * vdrv_avg
echo "vdrv_ma = $&vdrv_ma"
.endc
.end
