* merge test: a device line with a size that cannot be read
.subckt pair A B VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l
.ends pair
