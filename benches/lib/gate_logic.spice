* Gate-level logic beside the core at the deck's code, outputs on line-buffer loads

* code clock, 100 ps edges from 50 ohm, first rising edge at half a period
vclk clksrc 0 pulse(0 {vdd} {0.5/fclock} 100p 100p {0.5/fclock-100p} {1/fclock})
rclk clksrc clk 50

* reset pulse from 1 to 2 ns
vpdlogic pdlogicsrc 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
rpdlogic pdlogicsrc pdlogic 50

* code bits and the 16-clock settle strap
vcode0 code0src 0 dc {(code-2*floor(code/2))*vdd}
rcode0 code0src code0 50
vcode1 code1src 0 dc {(floor(code/2)-2*floor(code/4))*vdd}
rcode1 code1src code1 50
vcode2 code2src 0 dc {(floor(code/4)-2*floor(code/8))*vdd}
rcode2 code2src code2 50
vcode3 code3src 0 dc {(floor(code/8)-2*floor(code/16))*vdd}
rcode3 code3src code3 50
vcode4 code4src 0 dc {(floor(code/16)-2*floor(code/32))*vdd}
rcode4 code4src code4 50
vcode5 code5src 0 dc {(floor(code/32)-2*floor(code/64))*vdd}
rcode5 code5src code5 50
vcode6 code6src 0 dc {floor(code/64)*vdd}
rcode6 code6src code6 50
vset0 set0src 0 dc 0
rset0 set0src settle0 50
vset1 set1src 0 dc 0
rset1 set1src settle1 50

* The logic's outputs drive only the input loads of the line buffers (kit liberty, 1.73 fF for
* buf_2 and 2.40 fF for buf_4), because the bench drives the core's own lines.
xctrl clk pdlogic code0 code1 code2 code3 code4 code5 code6 settle0 settle1
+ ctrl_rowf0 ctrl_rowf1 ctrl_rowf2 ctrl_rowf3 ctrl_rows0 ctrl_rows1 ctrl_rows2 ctrl_rows3
+ ctrl_coln0 ctrl_coln1 ctrl_coln2 ctrl_coln3 ctrl_lsb0 ctrl_lsb1 ctrl_lsb2 ctrl_gclk ctrl_fast ready
+ vdd18 vss dubhe_ctrl_gates
cload_rowf0 ctrl_rowf0 vss 1.73f
cload_rowf1 ctrl_rowf1 vss 1.73f
cload_rowf2 ctrl_rowf2 vss 1.73f
cload_rowf3 ctrl_rowf3 vss 1.73f
cload_rows0 ctrl_rows0 vss 1.73f
cload_rows1 ctrl_rows1 vss 1.73f
cload_rows2 ctrl_rows2 vss 1.73f
cload_rows3 ctrl_rows3 vss 1.73f
cload_coln0 ctrl_coln0 vss 1.73f
cload_coln1 ctrl_coln1 vss 1.73f
cload_coln2 ctrl_coln2 vss 1.73f
cload_coln3 ctrl_coln3 vss 1.73f
cload_lsb0 ctrl_lsb0 vss 1.73f
cload_lsb1 ctrl_lsb1 vss 1.73f
cload_lsb2 ctrl_lsb2 vss 1.73f
cload_gclk ctrl_gclk vss 2.40f
cload_fast ctrl_fast vss 1.73f
