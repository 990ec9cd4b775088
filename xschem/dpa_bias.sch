v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
T {Cascode bias} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD33}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD18}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 160 0 0 {name=p5 lab=FAST}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 240 0 0 {name=p7 lab=PDH}
C {opin.sym} -400 280 0 0 {name=p8 lab=FASTH}
C {opin.sym} -400 320 0 0 {name=p9 lab=FASTHB}
T {Power-down level shifter} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 80 0 0 {name=MPD1
W=0.84
L=0.15
nf=1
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
C {lab_pin.sym} 180 50 0 0 {name=l1 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 140 80 0 1 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 180 110 0 0 {name=l3 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 180 80 0 0 {name=l4 sig_type=std_logic lab=VDD18}
T {PD complement at VDD18} 210 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MND1
W=0.42
L=0.15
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
C {lab_pin.sym} 540 50 0 0 {name=l5 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 500 80 0 1 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 110 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter} 570 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 80 0 0 {name=MND2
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
C {lab_pin.sym} 900 50 0 0 {name=l9 sig_type=std_logic lab=pd_shift_bar}
C {lab_pin.sym} 860 80 0 1 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 900 110 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wide: must win against the pfet at 1.62 V gate drive} 930 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 80 0 0 {name=MND3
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
C {lab_pin.sym} 1260 50 0 0 {name=l13 sig_type=std_logic lab=pd_shift}
C {lab_pin.sym} 1220 80 0 1 {name=l14 sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 1260 110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {wide: must win against the pfet at 1.62 V gate drive} 1290 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 80 0 0 {name=MPD2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 50 0 0 {name=l17 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1580 80 0 1 {name=l18 sig_type=std_logic lab=pd_shift}
C {lab_pin.sym} 1620 110 0 0 {name=l19 sig_type=std_logic lab=pd_shift_bar}
C {lab_pin.sym} 1620 80 0 0 {name=l20 sig_type=std_logic lab=VDD33}
T {weak latch load, long} 1650 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 80 0 0 {name=MPD3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1980 50 0 0 {name=l21 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1940 80 0 1 {name=l22 sig_type=std_logic lab=pd_shift_bar}
C {lab_pin.sym} 1980 110 0 0 {name=l23 sig_type=std_logic lab=pd_shift}
C {lab_pin.sym} 1980 80 0 0 {name=l24 sig_type=std_logic lab=VDD33}
T {weak latch load, long} 2010 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 80 0 0 {name=MPD4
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
C {lab_pin.sym} 2340 50 0 0 {name=l25 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 2300 80 0 1 {name=l26 sig_type=std_logic lab=pd_shift_bar}
C {lab_pin.sym} 2340 110 0 0 {name=l27 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2340 80 0 0 {name=l28 sig_type=std_logic lab=VDD33}
T {PDH driver: header gates} 2370 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 80 0 0 {name=MND4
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
C {lab_pin.sym} 2700 50 0 0 {name=l29 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2660 80 0 1 {name=l30 sig_type=std_logic lab=pd_shift_bar}
C {lab_pin.sym} 2700 110 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {PDH driver} 2730 120 0 0 0.2 0.2 {}
T {Fast-settle level shifter} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 340 0 0 {name=MPF1
W=0.84
L=0.15
nf=1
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
C {lab_pin.sym} 180 310 0 0 {name=l33 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 140 340 0 1 {name=l34 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 180 370 0 0 {name=l35 sig_type=std_logic lab=fast_bar}
C {lab_pin.sym} 180 340 0 0 {name=l36 sig_type=std_logic lab=VDD18}
T {FAST complement at VDD18} 210 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 340 0 0 {name=MNF1
W=0.42
L=0.15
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
C {lab_pin.sym} 540 310 0 0 {name=l37 sig_type=std_logic lab=fast_bar}
C {lab_pin.sym} 500 340 0 1 {name=l38 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 540 370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 340 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum inverter} 570 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 340 0 0 {name=MNF2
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
C {lab_pin.sym} 900 310 0 0 {name=l41 sig_type=std_logic lab=fast_shift_bar}
C {lab_pin.sym} 860 340 0 1 {name=l42 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 900 370 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 340 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {wide: must win against the pfet at 1.62 V gate drive} 930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 340 0 0 {name=MNF3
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
C {lab_pin.sym} 1260 310 0 0 {name=l45 sig_type=std_logic lab=fast_shift}
C {lab_pin.sym} 1220 340 0 1 {name=l46 sig_type=std_logic lab=fast_bar}
C {lab_pin.sym} 1260 370 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 340 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {wide: must win against the pfet at 1.62 V gate drive} 1290 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 340 0 0 {name=MPF2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 310 0 0 {name=l49 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1580 340 0 1 {name=l50 sig_type=std_logic lab=fast_shift}
C {lab_pin.sym} 1620 370 0 0 {name=l51 sig_type=std_logic lab=fast_shift_bar}
C {lab_pin.sym} 1620 340 0 0 {name=l52 sig_type=std_logic lab=VDD33}
T {weak latch load, long} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 340 0 0 {name=MPF3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1980 310 0 0 {name=l53 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1940 340 0 1 {name=l54 sig_type=std_logic lab=fast_shift_bar}
C {lab_pin.sym} 1980 370 0 0 {name=l55 sig_type=std_logic lab=fast_shift}
C {lab_pin.sym} 1980 340 0 0 {name=l56 sig_type=std_logic lab=VDD33}
T {weak latch load, long} 2010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 340 0 0 {name=MPF4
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
C {lab_pin.sym} 2340 310 0 0 {name=l57 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 2300 340 0 1 {name=l58 sig_type=std_logic lab=fast_shift_bar}
C {lab_pin.sym} 2340 370 0 0 {name=l59 sig_type=std_logic lab=FASTH}
C {lab_pin.sym} 2340 340 0 0 {name=l60 sig_type=std_logic lab=VDD33}
T {FASTH driver: header gates} 2370 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 340 0 0 {name=MNF4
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
C {lab_pin.sym} 2700 310 0 0 {name=l61 sig_type=std_logic lab=FASTH}
C {lab_pin.sym} 2660 340 0 1 {name=l62 sig_type=std_logic lab=fast_shift_bar}
C {lab_pin.sym} 2700 370 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 340 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {FASTH driver} 2730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 340 0 0 {name=MPF5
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
C {lab_pin.sym} 3060 310 0 0 {name=l65 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 3020 340 0 1 {name=l66 sig_type=std_logic lab=fast_shift}
C {lab_pin.sym} 3060 370 0 0 {name=l67 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 3060 340 0 0 {name=l68 sig_type=std_logic lab=VDD33}
T {FASTHB driver} 3090 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 340 0 0 {name=MNF5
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
C {lab_pin.sym} 3420 310 0 0 {name=l69 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 3380 340 0 1 {name=l70 sig_type=std_logic lab=fast_shift}
C {lab_pin.sym} 3420 370 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 340 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {FASTHB driver} 3450 380 0 0 0.2 0.2 {}
T {Cascode gate divider} 0 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 600 0 0 {name=MPH
W=5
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
C {lab_pin.sym} 180 570 0 0 {name=l73 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 140 600 0 1 {name=l74 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 180 630 0 0 {name=l75 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 180 600 0 0 {name=l76 sig_type=std_logic lab=VDD33}
T {header, 1.6 kohm counted in the top leg, the same share as in the fast copy} 210 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R1
W=1
L=44.8
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l77 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 520 630 0 0 {name=l78 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {top leg with header: VCAS = 0.78 VDD33, so VDRV stays below 1.95 V at ss and 85 C} 570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 600 0 0 {name=R2
W=1
L=177.75
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 880 570 0 0 {name=l80 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {bottom leg, 44 uA at tt} 930 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=RF
W=1
L=91
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1240 570 0 0 {name=l83 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1240 630 0 0 {name=l84 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 600 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {filter: pole near 190 kHz with C1} 1290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MNS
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l86 sig_type=std_logic lab=fast_tap}
C {lab_pin.sym} 1580 600 0 1 {name=l87 sig_type=std_logic lab=FASTH}
C {lab_pin.sym} 1620 630 0 0 {name=l88 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1620 600 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {fast-settle switch, n side} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 600 0 0 {name=MPS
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
C {lab_pin.sym} 1980 570 0 0 {name=l90 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1940 600 0 1 {name=l91 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 1980 630 0 0 {name=l92 sig_type=std_logic lab=fast_tap}
C {lab_pin.sym} 1980 600 0 0 {name=l93 sig_type=std_logic lab=VDD33}
T {fast-settle switch, p side, wide: passes 2.8 V} 2010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 600 0 0 {name=C1
W=30 L=30 MF=11 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 2320 570 0 0 {name=l94 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2320 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {20 pF: drain feedthrough of 254 cascodes} 2370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 600 0 0 {name=MNP
W=1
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
C {lab_pin.sym} 2700 570 0 0 {name=l96 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2660 600 0 1 {name=l97 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2700 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 600 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {power-down pull-down} 2730 640 0 0 0.2 0.2 {}
T {Fast-settle divider: 16 copies of the divider with their own tap, on only while FAST is high} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 860 0 0 {name=MPHF
W=5
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 830 0 0 {name=l100 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 140 860 0 1 {name=l101 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 180 890 0 0 {name=l102 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 180 860 0 0 {name=l103 sig_type=std_logic lab=VDD33}
T {header, 16 copies of MPH} 210 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 860 0 0 {name=R1F
W=1
L=44.8
mult=16
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 520 830 0 0 {name=l104 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 520 890 0 0 {name=l105 sig_type=std_logic lab=fast_tap}
C {lab_pin.sym} 500 860 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {16 copies of R1} 570 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 860 0 0 {name=R2F
W=1
L=177.75
mult=16
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 880 830 0 0 {name=l107 sig_type=std_logic lab=fast_tap}
C {lab_pin.sym} 880 890 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 860 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {16 copies of R2: with the header off the tap rests at VSS behind the open switches} 930 900 0 0 0.2 0.2 {}
