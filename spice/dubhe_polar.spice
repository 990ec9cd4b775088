* dubhe_polar: the macro with its gate-level logic

.subckt dubhe_polar VDD18 VDD33 VSS LOP LON CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PD
+ SETTLE0 SETTLE1 READY OUTP OUTN
xctrl CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SETTLE0 SETTLE1 rowf0 rowf1 rowf2 rowf3
+ rows0 rows1 rows2 rows3 coln0 coln1 coln2 coln3 lsb0 lsb1 lsb2 gclk fast READY VDD18 VSS dubhe_ctrl_gates
xcore VDD18 VDD33 VSS LOP LON PD rowf0 rowf1 rowf2 rowf3 rows0 rows1 rows2 rows3
+ coln0 coln1 coln2 coln3 lsb0 lsb1 lsb2 gclk fast OUTP OUTN dubhe_polar_core
.ends dubhe_polar
