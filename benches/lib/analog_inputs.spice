* Logic inputs of the gate-level macro, from 50 ohm with 100 ps edges

.param pd_initial=0 pd_start=1n pd_release=2n settle_low=0 settle_high=0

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
