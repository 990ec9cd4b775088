v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
T {Driver supply} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PDH}
C {ipin.sym} -400 120 0 0 {name=p4 lab=FASTH}
C {ipin.sym} -400 160 0 0 {name=p5 lab=FASTHB}
C {opin.sym} -400 200 0 0 {name=p6 lab=VDRV}
T {Replica reference} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 80 0 0 {name=MPR
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 110 0 0 {name=l1 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 140 80 0 1 {name=l2 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 180 50 0 0 {name=l3 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 180 80 0 0 {name=l4 sig_type=std_logic lab=VDD33}
T {reference header, 0.2 mA} 210 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 80 0 0 {name=MPA
W=40
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 110 0 0 {name=l5 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 500 80 0 1 {name=l6 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 540 50 0 0 {name=l7 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 540 80 0 0 {name=l8 sig_type=std_logic lab=VDD33}
T {mirror input, L = 2 for output resistance} 570 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 80 0 0 {name=MPB
W=40
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 110 0 0 {name=l9 sig_type=std_logic lab=reference}
C {lab_pin.sym} 860 80 0 1 {name=l10 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 900 50 0 0 {name=l11 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 900 80 0 0 {name=l12 sig_type=std_logic lab=VDD33}
T {2x copy feeds the stack} 930 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1240 80 0 0 {name=MNN
W=4
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1260 50 0 0 {name=l13 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1220 80 0 1 {name=l14 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1260 110 0 0 {name=l15 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1260 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {native diode at the follower current density} 1290 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MNR
W=0.42
L=0.3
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
C {lab_pin.sym} 1620 50 0 0 {name=l17 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1580 80 0 1 {name=l18 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1620 110 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit CS copy: VDRV equals its Vgs} 1650 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1960 80 0 0 {name=MNS
W=4
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1980 50 0 0 {name=l21 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1940 80 0 1 {name=l22 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1980 110 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1980 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sense follower: RS sees replica Vgs minus a native Vgs} 2010 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 80 0 0 {name=RS
W=1
L=60
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 2320 50 0 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2320 110 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {sets the stack current, 110 uA at tt} 2370 120 0 0 0.2 0.2 {}
T {Start-up} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 340 0 0 {name=MPU
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 370 0 0 {name=l28 sig_type=std_logic lab=startup}
C {lab_pin.sym} 140 340 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 310 0 0 {name=l30 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 180 340 0 0 {name=l31 sig_type=std_logic lab=VDD33}
T {weak pull-up, about 2 uA} 210 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 340 0 0 {name=MNU
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 310 0 0 {name=l32 sig_type=std_logic lab=startup}
C {lab_pin.sym} 500 340 0 1 {name=l33 sig_type=std_logic lab=reference}
C {lab_pin.sym} 540 370 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 340 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {releases start-up once the stack conducts} 570 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 340 0 0 {name=MNK
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 310 0 0 {name=l36 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 860 340 0 1 {name=l37 sig_type=std_logic lab=startup}
C {lab_pin.sym} 900 370 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 340 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {kicks the mirror out of the zero-current state} 930 380 0 0 0.2 0.2 {}
T {Gate filter} 0 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 160 600 0 0 {name=RF
W=0.35
L=1000
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 160 570 0 0 {name=l40 sig_type=std_logic lab=reference}
C {lab_pin.sym} 160 630 0 0 {name=l41 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 140 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1 Mohm gate filter, pole near 80 kHz} 210 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=MNF
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 570 0 0 {name=l43 sig_type=std_logic lab=reference}
C {lab_pin.sym} 500 600 0 1 {name=l44 sig_type=std_logic lab=FASTH}
C {lab_pin.sym} 540 630 0 0 {name=l45 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 540 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {fast-settle switch, n side} 570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 600 0 0 {name=MPF
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 630 0 0 {name=l47 sig_type=std_logic lab=reference}
C {lab_pin.sym} 860 600 0 1 {name=l48 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 900 570 0 0 {name=l49 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 900 600 0 0 {name=l50 sig_type=std_logic lab=VDD33}
T {fast-settle switch, p side} 930 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=CF
W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 1240 570 0 0 {name=l51 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1240 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1.8 pF: larger slows the wake-up} 1290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MNG
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l53 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1580 600 0 1 {name=l54 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1620 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {power-down pull-down} 1650 640 0 0 0.2 0.2 {}
T {Cascoded follower} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 160 860 0 0 {name=RC
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 160 830 0 0 {name=l57 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 160 890 0 0 {name=l58 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 140 860 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {cascode gate filter from VDD33, no DC current} 210 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 860 0 0 {name=CC
W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 520 830 0 0 {name=l60 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 520 890 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {18 pF: must swamp the cascode Cgd} 570 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 860 0 0 {name=MPC
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 890 0 0 {name=l62 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 860 860 0 1 {name=l63 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 900 830 0 0 {name=l64 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 900 860 0 0 {name=l65 sig_type=std_logic lab=VDD33}
T {fast-settle switch: absorbs the header kick through the cascode} 930 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 860 0 0 {name=MPH
W=20
L=0.5
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1260 890 0 0 {name=l66 sig_type=std_logic lab=follower_supply}
C {lab_pin.sym} 1220 860 0 1 {name=l67 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1260 830 0 0 {name=l68 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1260 860 0 0 {name=l69 sig_type=std_logic lab=VDD33}
T {follower header, 7 ohm at 7 mA} 1290 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 860 0 0 {name=MNC
W=10
L=0.9
nf=1
mult=96
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1620 830 0 0 {name=l70 sig_type=std_logic lab=follower_supply}
C {lab_pin.sym} 1580 860 0 1 {name=l71 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1620 890 0 0 {name=l72 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1620 860 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {cascode: blocks VDD33 ripple, longest native bin} 1650 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1960 860 0 0 {name=MNO
W=10
L=0.9
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1980 830 0 0 {name=l74 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1940 860 0 1 {name=l75 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1980 890 0 0 {name=l76 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1980 860 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {follower at the stack diode density} 2010 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 860 0 0 {name=CD
W=30 L=30 MF=20 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 2320 830 0 0 {name=l78 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2320 890 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {36 pF VDRV decoupling} 2370 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 860 0 0 {name=MND
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2700 830 0 0 {name=l80 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2660 860 0 1 {name=l81 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2700 890 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 860 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {power-down pull-down} 2730 900 0 0 0.2 0.2 {}
