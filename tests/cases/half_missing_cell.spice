* dpa_half without binary cell 1, a test case of the mismatch bench

.subckt dpa_half IN ENS0 ENS1 ENS2 ENS3 ENS4 ENS5 ENS6 ENS7 ENS8 ENS9 ENS10 ENS11 ENS12 ENS13 ENS14
+ ENSL2 ENSL1 ENSL0 OUT VCAS VDRV VSS

* carrier pre-driver
xdriver IN log VDRV VSS dpa_driver

* carrier line, one section per row, about 60 um of 1.4 um metal 2 each
rlog0 log log0 5
clog0 log0 VSS 25f
rlog1 log0 log1 5
clog1 log1 VSS 25f
rlog2 log1 log2 5
clog2 log2 VSS 25f
rlog3 log2 log3 5
clog3 log3 VSS 25f

* drain line, one section per row, wide metal 3 and 4
rout0 OUT out0 0.3
cout0 out0 VSS 20f
rout1 out0 out1 0.3
cout1 out1 VSS 20f
rout2 out1 out2 0.3
cout2 out2 VSS 20f
rout3 out2 out3 0.3
cout3 out3 VSS 20f

* thermometer cells, cell k at row k/4 and column k mod 4
xcell0 ENS0 log0 out0 VCAS VDRV VSS dpa_cell units=8
xcell1 ENS1 log0 out0 VCAS VDRV VSS dpa_cell units=8
xcell2 ENS2 log0 out0 VCAS VDRV VSS dpa_cell units=8
xcell3 ENS3 log0 out0 VCAS VDRV VSS dpa_cell units=8
xcell4 ENS4 log1 out1 VCAS VDRV VSS dpa_cell units=8
xcell5 ENS5 log1 out1 VCAS VDRV VSS dpa_cell units=8
xcell6 ENS6 log1 out1 VCAS VDRV VSS dpa_cell units=8
xcell7 ENS7 log1 out1 VCAS VDRV VSS dpa_cell units=8
xcell8 ENS8 log2 out2 VCAS VDRV VSS dpa_cell units=8
xcell9 ENS9 log2 out2 VCAS VDRV VSS dpa_cell units=8
xcell10 ENS10 log2 out2 VCAS VDRV VSS dpa_cell units=8
xcell11 ENS11 log2 out2 VCAS VDRV VSS dpa_cell units=8
xcell12 ENS12 log3 out3 VCAS VDRV VSS dpa_cell units=8
xcell13 ENS13 log3 out3 VCAS VDRV VSS dpa_cell units=8
xcell14 ENS14 log3 out3 VCAS VDRV VSS dpa_cell units=8

* binary cells, sharing the sixteenth site
xcelll2 ENSL2 log3 out3 VCAS VDRV VSS dpa_cell units=4
xcelll0 ENSL0 log3 out3 VCAS VDRV VSS dpa_cell units=1
.ends dpa_half
