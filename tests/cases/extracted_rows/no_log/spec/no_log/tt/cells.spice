* The cells of bench pout
.subckt dpa_array ROWF0 LOGP OUTP VDRVP VSS
X1 xcellp0_d xcellp0_g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3 m=8
X2 VDRVP xcellp0_gn xcellp0_g VDRVP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 m=8
C1 xcellp0_g VSS 6.1f
.ends

.subckt dpa_site ROWF ROWS COLN CLK PD ENS VDD18 VSS
X1 ENS PD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
.ends

.subckt dpa_driver IN LOG VDRV VSS
xsite IN LOG VDRV VSS VSS VSS VSS VSS dpa_site
.ends
