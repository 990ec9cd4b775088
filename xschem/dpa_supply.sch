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
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 240 0 0 {name=p7 lab=VDRV}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VDRV_SENSE}
T {Reference current: PTAT branch plus a Vbe branch} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 80 0 0 {name=MPR
W=20
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 50 0 0 {name=l1 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 140 80 0 1 {name=l2 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 180 110 0 0 {name=l3 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 180 80 0 0 {name=l4 sig_type=std_logic lab=VDD33}
T {reference header, cut in power-down; four in parallel drop about 40 mV, so the output mirror stays saturated at 3.0 V} 210 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 80 0 0 {name=MPA
W=10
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
C {lab_pin.sym} 540 50 0 0 {name=l5 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 500 80 0 1 {name=l6 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 540 110 0 0 {name=l7 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 540 80 0 0 {name=l8 sig_type=std_logic lab=VDD33}
T {core mirror, L = 2: a quarter of the gate area keeps the core settling near 40 ns} 570 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 80 0 0 {name=MPB
W=10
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
C {lab_pin.sym} 900 50 0 0 {name=l9 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 860 80 0 1 {name=l10 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 900 110 0 0 {name=l11 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 900 80 0 0 {name=l12 sig_type=std_logic lab=VDD33}
T {core mirror diode} 930 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 80 0 0 {name=MNA
W=20
L=4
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
C {lab_pin.sym} 1260 50 0 0 {name=l13 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 1220 80 0 1 {name=l14 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 1260 110 0 0 {name=l15 sig_type=std_logic lab=emitter_unit}
C {lab_pin.sym} 1260 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pair holds the two emitters equal, large for low offset} 1290 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 80 0 0 {name=MNB
W=20
L=4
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
C {lab_pin.sym} 1620 50 0 0 {name=l17 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1580 80 0 1 {name=l18 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 1620 110 0 0 {name=l19 sig_type=std_logic lab=emitter_ptat}
C {lab_pin.sym} 1620 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {pair, matched to MNA} 1650 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1960 80 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1980 50 0 0 {name=l21 sig_type=std_logic lab=emitter_unit}
C {lab_pin.sym} 1940 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 110 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit emitter} 2010 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2320 80 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=24
spiceprefix=X
}
C {lab_pin.sym} 2340 50 0 0 {name=l24 sig_type=std_logic lab=emitter_array}
C {lab_pin.sym} 2300 80 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 110 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {24 emitters: 82 mV PTAT at 27 C} 2370 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2680 80 0 0 {name=R1
W=1
L=19.4
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 2680 50 0 0 {name=l27 sig_type=std_logic lab=emitter_ptat}
C {lab_pin.sym} 2680 110 0 0 {name=l28 sig_type=std_logic lab=emitter_array}
C {lab_pin.sym} 2660 80 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {6.5 kohm: PTAT share of the current} 2730 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 340 0 0 {name=MPT
W=10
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
C {lab_pin.sym} 180 310 0 0 {name=l30 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 140 340 0 1 {name=l31 sig_type=std_logic lab=vbe_gate}
C {lab_pin.sym} 180 370 0 0 {name=l32 sig_type=std_logic lab=vbe_gate}
C {lab_pin.sym} 180 340 0 0 {name=l33 sig_type=std_logic lab=VDD33}
T {Vbe branch diode, sized as MPB} 210 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 340 0 0 {name=MNT
W=20
L=4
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
C {lab_pin.sym} 540 310 0 0 {name=l34 sig_type=std_logic lab=vbe_gate}
C {lab_pin.sym} 500 340 0 1 {name=l35 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 540 370 0 0 {name=l36 sig_type=std_logic lab=vbe_source}
C {lab_pin.sym} 540 340 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {copies the unit emitter voltage onto R3} 570 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 340 0 0 {name=R3
W=1
L=136.1
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 880 310 0 0 {name=l38 sig_type=std_logic lab=vbe_source}
C {lab_pin.sym} 880 370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {45 kohm: Vbe share, sets a flat temperature coefficient} 930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 340 0 0 {name=MPU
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
C {lab_pin.sym} 1260 310 0 0 {name=l41 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 1220 340 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 370 0 0 {name=l43 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1260 340 0 0 {name=l44 sig_type=std_logic lab=VDD33}
T {weak pull-up, about 1 uA} 1290 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 340 0 0 {name=MNU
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
C {lab_pin.sym} 1620 310 0 0 {name=l45 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1580 340 0 1 {name=l46 sig_type=std_logic lab=ptat_drive}
C {lab_pin.sym} 1620 370 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 340 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {releases the start-up once the core conducts} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 340 0 0 {name=MNK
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
C {lab_pin.sym} 1980 310 0 0 {name=l49 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1940 340 0 1 {name=l50 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1980 370 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 340 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {kicks the core out of the zero-current state} 2010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 340 0 0 {name=MNK2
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
C {lab_pin.sym} 2340 310 0 0 {name=l53 sig_type=std_logic lab=vbe_gate}
C {lab_pin.sym} 2300 340 0 1 {name=l54 sig_type=std_logic lab=startup}
C {lab_pin.sym} 2340 370 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 340 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {kicks the Vbe branch too: on its own 16 uA the gates of vbe_gate took 400 ns to come down} 2370 380 0 0 0.2 0.2 {}
T {Replica under a copy of the cell cascode} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 680 0 0 {name=MPO
W=10
L=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 650 0 0 {name=l57 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 140 680 0 1 {name=l58 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 180 710 0 0 {name=l59 sig_type=std_logic lab=reference}
C {lab_pin.sym} 180 680 0 0 {name=l60 sig_type=std_logic lab=VDD33}
T {12 x PTAT branch into the replica} 210 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 680 0 0 {name=MPQ
W=10
L=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 650 0 0 {name=l61 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 500 680 0 1 {name=l62 sig_type=std_logic lab=vbe_gate}
C {lab_pin.sym} 540 710 0 0 {name=l63 sig_type=std_logic lab=reference}
C {lab_pin.sym} 540 680 0 0 {name=l64 sig_type=std_logic lab=VDD33}
T {12 x Vbe branch into the replica} 570 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 680 0 0 {name=MNSH
W=10
L=0.9
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 900 650 0 0 {name=l65 sig_type=std_logic lab=reference}
C {lab_pin.sym} 860 680 0 1 {name=l66 sig_type=std_logic lab=shield_gate}
C {lab_pin.sym} 900 710 0 0 {name=l67 sig_type=std_logic lab=replica_top}
C {lab_pin.sym} 900 680 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {shield: holds the replica cascode drain near 0.7 VDD33 less one native Vgs, the mean drain level of the cells at 85 C} 930 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 680 0 0 {name=RSA
W=0.35
L=480
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1240 650 0 0 {name=l69 sig_type=std_logic lab=reference_supply}
C {lab_pin.sym} 1240 710 0 0 {name=l70 sig_type=std_logic lab=shield_gate}
C {lab_pin.sym} 1220 680 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {shield gate divider, 2 uA, off in power-down with the header} 1290 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 680 0 0 {name=RSB
W=0.35
L=1120
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1600 650 0 0 {name=l72 sig_type=std_logic lab=shield_gate}
C {lab_pin.sym} 1600 710 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 680 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {shield gate at 0.7 VDD33} 1650 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 680 0 0 {name=MNRC
W=3
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1980 650 0 0 {name=l75 sig_type=std_logic lab=replica_top}
C {lab_pin.sym} 1940 680 0 1 {name=l76 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1980 710 0 0 {name=l77 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1980 680 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {cell cascode, one per replica unit} 2010 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 680 0 0 {name=MNR1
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
C {lab_pin.sym} 2340 650 0 0 {name=l79 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 2300 680 0 1 {name=l80 sig_type=std_logic lab=VDRV_SENSE}
C {lab_pin.sym} 2340 710 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 680 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {replica unit 1 of 3, own instance for its own mismatch draw, gate on the rail at the cells} 2370 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 680 0 0 {name=MNR2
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
C {lab_pin.sym} 2700 650 0 0 {name=l83 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 2660 680 0 1 {name=l84 sig_type=std_logic lab=VDRV_SENSE}
C {lab_pin.sym} 2700 710 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 680 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {replica unit 2 of 3, own instance for its own mismatch draw, gate on the rail at the cells} 2730 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 680 0 0 {name=MNR3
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
C {lab_pin.sym} 3060 650 0 0 {name=l87 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 3020 680 0 1 {name=l88 sig_type=std_logic lab=VDRV_SENSE}
C {lab_pin.sym} 3060 710 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 680 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {replica unit 3 of 3, own instance for its own mismatch draw, gate on the rail at the cells} 3090 720 0 0 0.2 0.2 {}
T {Follower gate filter} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 160 1020 0 0 {name=RF
W=0.35
L=1500
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 160 990 0 0 {name=l91 sig_type=std_logic lab=reference}
C {lab_pin.sym} 160 1050 0 0 {name=l92 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 140 1020 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {1.5 Mohm gate filter, pole near 7 kHz with CF} 210 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1020 0 0 {name=MNF
W=2
L=0.5
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 990 0 0 {name=l94 sig_type=std_logic lab=reference}
C {lab_pin.sym} 500 1020 0 1 {name=l95 sig_type=std_logic lab=FASTH}
C {lab_pin.sym} 540 1050 0 0 {name=l96 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 540 1020 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {fast-settle switch, n side, wide for CF} 570 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1020 0 0 {name=MPF
W=4
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 990 0 0 {name=l98 sig_type=std_logic lab=reference}
C {lab_pin.sym} 860 1020 0 1 {name=l99 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 900 1050 0 0 {name=l100 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 900 1020 0 0 {name=l101 sig_type=std_logic lab=VDD33}
T {fast-settle switch, p side, small: its well couples VDD33 into the gate} 930 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1020 0 0 {name=CF
W=30 L=30 MF=8 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 1240 990 0 0 {name=l102 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1240 1050 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {14.4 pF: the loop settles in 250 ns with FAST closed, and the gate sees VDD33 through the follower Cgd at -53 dB at ff} 1290 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1020 0 0 {name=MNG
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
C {lab_pin.sym} 1620 990 0 0 {name=l104 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1580 1020 0 1 {name=l105 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1620 1050 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1020 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {power-down pull-down} 1650 1060 0 0 0.2 0.2 {}
T {Cascoded follower} 0 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 160 1360 0 0 {name=RC
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 160 1330 0 0 {name=l108 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 160 1390 0 0 {name=l109 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 140 1360 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {cascode gate filter from VDD33, no DC current} 210 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1360 0 0 {name=CC
W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 520 1330 0 0 {name=l111 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 520 1390 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {18 pF: must swamp the cascode Cgd} 570 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1360 0 0 {name=MPC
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
C {lab_pin.sym} 900 1330 0 0 {name=l113 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 860 1360 0 1 {name=l114 sig_type=std_logic lab=FASTHB}
C {lab_pin.sym} 900 1390 0 0 {name=l115 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 900 1360 0 0 {name=l116 sig_type=std_logic lab=VDD33}
T {fast-settle switch: absorbs the header kick through the cascode} 930 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 1360 0 0 {name=MPH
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
C {lab_pin.sym} 1260 1330 0 0 {name=l117 sig_type=std_logic lab=VDD33}
C {lab_pin.sym} 1220 1360 0 1 {name=l118 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1260 1390 0 0 {name=l119 sig_type=std_logic lab=follower_supply}
C {lab_pin.sym} 1260 1360 0 0 {name=l120 sig_type=std_logic lab=VDD33}
T {follower header, 7 ohm} 1290 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1360 0 0 {name=MNC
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
C {lab_pin.sym} 1620 1330 0 0 {name=l121 sig_type=std_logic lab=follower_supply}
C {lab_pin.sym} 1580 1360 0 1 {name=l122 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1620 1390 0 0 {name=l123 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1620 1360 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {cascode: blocks VDD33 ripple, longest native bin} 1650 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1960 1360 0 0 {name=MNO
W=10
L=0.9
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1980 1330 0 0 {name=l125 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 1940 1360 0 1 {name=l126 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 1980 1390 0 0 {name=l127 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1980 1360 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {follower, 640 um: low Vgs leaves headroom at 3.0 V, and its Cgd stays small against CF} 2010 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1360 0 0 {name=CD
W=30 L=30 MF=20 model=cap_mim_m3_1 spiceprefix=X
}
C {lab_pin.sym} 2320 1330 0 0 {name=l129 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2320 1390 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {36 pF VDRV decoupling} 2370 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 1360 0 0 {name=MND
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
C {lab_pin.sym} 2700 1330 0 0 {name=l131 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2660 1360 0 1 {name=l132 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2700 1390 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 1360 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {power-down pull-down} 2730 1400 0 0 0.2 0.2 {}
