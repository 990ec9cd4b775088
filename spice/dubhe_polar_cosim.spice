* dubhe_polar_cosim: the macro with its logic as RTL in d_cosim
* CLK, CODE, SETTLE and PDLOGIC are digital nodes for the RTL; PD is the analog power-down
* input of the bias, driven by the bench from the same event as PDLOGIC.

.subckt dubhe_polar_cosim VDD18 VDD33 VSS LOP LON CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PD
+ SETTLE0 SETTLE1 READY OUTP OUTN PDLOGIC
xctrl CLK PDLOGIC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SETTLE0 SETTLE1 rowf0 rowf1 rowf2 rowf3
+ rows0 rows1 rows2 rows3 coln0 coln1 coln2 coln3 lsb0 lsb1 lsb2 gclk fast READY VDD18 VSS dubhe_ctrl_rtl
xcore VDD18 VDD33 VSS LOP LON PD rowf0 rowf1 rowf2 rowf3 rows0 rows1 rows2 rows3
+ coln0 coln1 coln2 coln3 lsb0 lsb1 lsb2 gclk fast OUTP OUTN dubhe_polar_core
.ends dubhe_polar_cosim
