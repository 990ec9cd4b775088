* merge test: units drawn either way round, a wider device, and a unit whose areas sit on the other nets
.subckt pair A B VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X3 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.2436 ps=2.26 w=0.42 l=0.15
X4 VSS A B VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 VSS A B VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.2436 ps=2.26 w=0.42 l=0.15
Cw0 A B 1.5e-15
.ends pair
