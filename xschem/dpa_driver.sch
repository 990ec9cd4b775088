v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=IN}
C {opin.sym} -160 -380 0 0 {name=p2 lab=LOG}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -200 -300 0 0 {name=p4 lab=VSS}
T {Carrier pre-driver} -220 -520 0 0 0.5 0.5 {}
T {The LOG high time is set by R2/R1: R2 of 0.35 x 36.5 um gives a CS gate conduction of 36 to 39 %.} -220 -470 0 0 0.25 0.25 {}
T {A shorter R2 narrows the pulse, by about 0.25 points per um of R2.} -220 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=G1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=IN}
T {14 x 14 um, 0.4 pF: more than 10 times the load on G1,} -230 60 0 0 0.18 0.18 {}
T {so G1 keeps over 90 % of the pad swing; bottom plate (c1) on IN} -230 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -180 0 1 {name=l3 sig_type=std_logic lab=O1}
C {lab_pin.sym} 200 -120 0 1 {name=l4 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 -150 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {0.35 x 20 um, 21 kohm: holds G1 near the} 60 -240 0 0 0.18 0.18 {}
T {trip point of stage 1; high-pass corner 27 MHz} 60 -222 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R2
W=0.35
L=36.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 120 0 1 {name=l6 sig_type=std_logic lab=G1}
C {lab_pin.sym} 200 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Duty: 0.35 x 36.5 um, 37 kohm; pulls G1 below} 60 210 0 0 0.18 0.18 {}
T {the trip point, so O1 is high longer and LOG shorter} 60 228 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -150 0 0 {name=MP1
L=0.15
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -120 0 1 {name=l9 sig_type=std_logic lab=O1}
C {lab_pin.sym} 540 -180 0 1 {name=l10 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 500 -150 0 0 {name=l11 sig_type=std_logic lab=G1}
C {lab_pin.sym} 540 -150 0 1 {name=l12 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 520 150 0 0 {name=MN1
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 120 0 1 {name=l13 sig_type=std_logic lab=O1}
C {lab_pin.sym} 540 180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 150 0 0 {name=l15 sig_type=std_logic lab=G1}
C {lab_pin.sym} 540 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {15/0.15 um, nf=3} 560 -100 0 0 0.18 0.18 {}
T {5/0.15 um, nf=1} 560 200 0 0 0.18 0.18 {}
T {Stage 1: 5 um fingers and Wp/Wn 3} 460 -290 0 0 0.18 0.18 {}
T {as in stage 2, so the trip points track;} 460 -272 0 0 0.18 0.18 {}
T {as small as 5 um fingers allow, to save VDRV current} 460 -254 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -150 0 0 {name=MP2
L=0.15
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -120 0 1 {name=l17 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 -180 0 1 {name=l18 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 840 -150 0 0 {name=l19 sig_type=std_logic lab=O1}
C {lab_pin.sym} 880 -150 0 1 {name=l20 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 860 150 0 0 {name=MN2
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 120 0 1 {name=l21 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 150 0 0 {name=l23 sig_type=std_logic lab=O1}
C {lab_pin.sym} 880 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {15/0.15 um, nf=3} 900 -100 0 0 0.18 0.18 {}
T {5/0.15 um, nf=1} 900 200 0 0 0.18 0.18 {}
T {Stage 2: fan-out 1, switches} 800 -290 0 0 0.18 0.18 {}
T {at the self-bias level of stage 1} 800 -272 0 0 0.18 0.18 {}
T {at every corner} 800 -254 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP3
L=0.15
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -120 0 1 {name=l25 sig_type=std_logic lab=O3}
C {lab_pin.sym} 1220 -180 0 1 {name=l26 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1180 -150 0 0 {name=l27 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1220 -150 0 1 {name=l28 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MN3
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 120 0 1 {name=l29 sig_type=std_logic lab=O3}
C {lab_pin.sym} 1220 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l31 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1220 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {30/0.15 um, nf=6} 1240 -100 0 0 0.18 0.18 {}
T {10/0.15 um, nf=2} 1240 200 0 0 0.18 0.18 {}
T {Stage 3: fan-out 2, its pfet} 1140 -290 0 0 0.18 0.18 {}
T {three times its nfet for even edges} 1140 -272 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -150 0 0 {name=MP4
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 -120 0 1 {name=l33 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1560 -180 0 1 {name=l34 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1520 -150 0 0 {name=l35 sig_type=std_logic lab=O3}
C {lab_pin.sym} 1560 -150 0 1 {name=l36 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1540 150 0 0 {name=MN4
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 120 0 1 {name=l37 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1560 180 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 150 0 0 {name=l39 sig_type=std_logic lab=O3}
C {lab_pin.sym} 1560 150 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {60/0.15 um, nf=12} 1580 -100 0 0 0.18 0.18 {}
T {20/0.15 um, nf=4} 1580 200 0 0 0.18 0.18 {}
T {Stage 4: fan-out 5, drives about 0.6 pF} 1480 -290 0 0 0.18 0.18 {}
T {of line, cell clocks and gate NANDs:} 1480 -272 0 0 0.18 0.18 {}
T {120 to 150 ps edges at the far end (1.65 V)} 1480 -254 0 0 0.18 0.18 {}
