* Core at a constant code, decode lines from 50 ohm

* Decode the deck's code as the logic does
.param level={floor(code/8)}
.param full_rows={floor(level/4)}
.param columns={level-4*full_rows}
.param binary={code-8*level}
.param binary2={floor(binary/4)}
.param binary1={floor((binary-4*binary2)/2)}
.param binary0={binary-4*binary2-2*binary1}

* row lines, full rows and the split row
vrowf0 rowf0src 0 dc {full_rows > 0 ? vdd : 0}
rrowf0 rowf0src rowf0 50
vrowf1 rowf1src 0 dc {full_rows > 1 ? vdd : 0}
rrowf1 rowf1src rowf1 50
vrowf2 rowf2src 0 dc {full_rows > 2 ? vdd : 0}
rrowf2 rowf2src rowf2 50
vrowf3 rowf3src 0 dc {full_rows > 3 ? vdd : 0}
rrowf3 rowf3src rowf3 50
vrows0 rows0src 0 dc {full_rows == 0 ? vdd : 0}
rrows0 rows0src rows0 50
vrows1 rows1src 0 dc {full_rows == 1 ? vdd : 0}
rrows1 rows1src rows1 50
vrows2 rows2src 0 dc {full_rows == 2 ? vdd : 0}
rrows2 rows2src rows2 50
vrows3 rows3src 0 dc {full_rows == 3 ? vdd : 0}
rrows3 rows3src rows3 50

* column lines of the split row
vcoln0 coln0src 0 dc {columns > 0 ? vdd : 0}
rcoln0 coln0src coln0 50
vcoln1 coln1src 0 dc {columns > 1 ? vdd : 0}
rcoln1 coln1src coln1 50
vcoln2 coln2src 0 dc {columns > 2 ? vdd : 0}
rcoln2 coln2src coln2 50
vcoln3 coln3src 0 dc {columns > 3 ? vdd : 0}
rcoln3 coln3src coln3 50

* binary cell lines
vlsb0 lsb0src 0 dc {binary0*vdd}
rlsb0 lsb0src lsb0 50
vlsb1 lsb1src 0 dc {binary1*vdd}
rlsb1 lsb1src lsb1 50
vlsb2 lsb2src 0 dc {binary2*vdd}
rlsb2 lsb2src lsb2 50

* gated code clock, 100 ps edges, first rising edge at half a period
vgclk gclksrc 0 pulse(0 {vdd} {0.5/fclock} 100p 100p {0.5/fclock-100p} {1/fclock})
rgclk gclksrc gclk 50

* Power-down stays low, so that the bias starts from its operating point. The carrier load
* then steps VDRV and VCAS, which couples into the follower gate and VCAS, and those nodes
* recover with time constants of 0.6 to 1.6 us. Fast-settle is therefore held high until
* fast_end, as the logic does after power-down release.
.param fast_end=25n
vpd pdsrc 0 dc 0
rpd pdsrc pd 50
vfast fastsrc 0 pwl(0 {vdd} {fast_end} {vdd} {fast_end+100p} 0)
rfast fastsrc fast 50

* rail load in the operating point
.include vdrv_preload.spice
xpreload xcore.vdrv vdrv_preload

xcore vdd18 vdd33 vss lop lon pd rowf0 rowf1 rowf2 rowf3 rows0 rows1 rows2 rows3
+ coln0 coln1 coln2 coln3 lsb0 lsb1 lsb2 gclk fast outp outn dubhe_polar_core
