v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ENS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=LOG}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDRV}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {carrier clock, local inverse} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 0 {name=l7 sig_type=std_logic lab=logb}
C {lab_pin.sym} 20 -430 0 0 {name=l8 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 20 -400 0 0 {name=l10 sig_type=std_logic lab=VDRV}
T {2:1 P/N, balanced edges} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l11 sig_type=std_logic lab=logb}
C {lab_pin.sym} 20 -270 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 20 -300 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {minimum} 40 -290 0 0 0.2 0.2 {}
T {master, transparent while LOG is high} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 0 {name=l15 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 320 -370 0 0 {name=l16 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 -400 0 0 {name=l17 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 320 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {minimum pass gate} 340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 0 {name=l19 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 320 -330 0 0 {name=l20 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 -300 0 0 {name=l21 sig_type=std_logic lab=logb}
C {lab_pin.sym} 320 -300 0 0 {name=l22 sig_type=std_logic lab=VDRV}
T {minimum pass gate} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 0 {name=l23 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 -430 0 0 {name=l24 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 580 -400 0 0 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 -400 0 0 {name=l26 sig_type=std_logic lab=VDRV}
T {2:1 P/N} 640 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l27 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 -270 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {minimum} 640 -290 0 0 0.2 0.2 {}
T {master hold, clocked so that it regenerates at full strength} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -420 0 0 {name=l31 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 920 -480 0 0 {name=l32 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 -450 0 0 {name=l33 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 -450 0 0 {name=l34 sig_type=std_logic lab=VDRV}
T {minimum, full-strength feedback} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -320 0 0 {name=l35 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -380 0 0 {name=l36 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 880 -350 0 0 {name=l37 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 920 -350 0 0 {name=l38 sig_type=std_logic lab=VDRV}
T {on while LOG is low} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 0 {name=l39 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -220 0 0 {name=l40 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 880 -250 0 0 {name=l41 sig_type=std_logic lab=logb}
C {lab_pin.sym} 920 -250 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {on while LOG is low} 940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 0 {name=l43 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 920 -120 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -150 0 0 {name=l45 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 -150 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {minimum} 940 -140 0 0 0.2 0.2 {}
T {slave, transparent while LOG is low} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 0 {name=l47 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 130 0 0 {name=l48 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 100 0 0 {name=l49 sig_type=std_logic lab=logb}
C {lab_pin.sym} 320 100 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {minimum pass gate} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 0 {name=l51 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 170 0 0 {name=l52 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 200 0 0 {name=l53 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 320 200 0 0 {name=l54 sig_type=std_logic lab=VDRV}
T {minimum pass gate} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MP7
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l55 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 70 0 0 {name=l56 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 580 100 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 100 0 0 {name=l58 sig_type=std_logic lab=VDRV}
T {2:1 P/N} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l59 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {minimum} 640 210 0 0 0.2 0.2 {}
T {slave hold} 900 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 80 0 0 {name=l63 sig_type=std_logic lab=shp}
C {lab_pin.sym} 920 20 0 0 {name=l64 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 50 0 0 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 50 0 0 {name=l66 sig_type=std_logic lab=VDRV}
T {minimum, full-strength feedback} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 180 0 0 {name=l67 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 120 0 0 {name=l68 sig_type=std_logic lab=shp}
C {lab_pin.sym} 880 150 0 0 {name=l69 sig_type=std_logic lab=logb}
C {lab_pin.sym} 920 150 0 0 {name=l70 sig_type=std_logic lab=VDRV}
T {on while LOG is high} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 0 {name=l71 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 280 0 0 {name=l72 sig_type=std_logic lab=shn}
C {lab_pin.sym} 880 250 0 0 {name=l73 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 920 250 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {on while LOG is high} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 320 0 0 {name=l75 sig_type=std_logic lab=shn}
C {lab_pin.sym} 920 380 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 350 0 0 {name=l77 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 350 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {minimum} 940 360 0 0 0.2 0.2 {}
T {gate drive, sb holds the stored enable} 1300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP10
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -370 0 0 {name=l79 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -430 0 0 {name=l80 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 -400 0 0 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 -400 0 0 {name=l82 sig_type=std_logic lab=VDRV}
T {drives the inverter of an 8-unit cell in 25 ps} 1340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP11
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -370 0 0 {name=l83 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 -430 0 0 {name=l84 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 -400 0 0 {name=l85 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1520 -400 0 0 {name=l86 sig_type=std_logic lab=VDRV}
T {as MP10} 1540 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MN10
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 0 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -270 0 0 {name=l88 sig_type=std_logic lab=c}
C {lab_pin.sym} 1280 -300 0 0 {name=l89 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 -300 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {stacked pair, twice minimum} 1340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MN11
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -230 0 0 {name=l91 sig_type=std_logic lab=c}
C {lab_pin.sym} 1320 -170 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -200 0 0 {name=l93 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1320 -200 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {stacked pair, twice minimum} 1340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MP12
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -370 0 0 {name=l95 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 -430 0 0 {name=l96 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1680 -400 0 0 {name=l97 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 -400 0 0 {name=l98 sig_type=std_logic lab=VDRV}
T {one per unit, pulls the CS gate fully to VDRV} 1740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -330 0 0 {name=l99 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 -270 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -300 0 0 {name=l101 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 -300 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {one per unit} 1740 -290 0 0 0.2 0.2 {}
T {dummy drive, keeps the LOG and VDRV load independent of the code} 1300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP13
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 130 0 0 {name=l103 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 70 0 0 {name=l104 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 100 0 0 {name=l105 sig_type=std_logic lab=s}
C {lab_pin.sym} 1320 100 0 0 {name=l106 sig_type=std_logic lab=VDRV}
T {mirror of MP10} 1340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP14
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 130 0 0 {name=l107 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 70 0 0 {name=l108 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 100 0 0 {name=l109 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1520 100 0 0 {name=l110 sig_type=std_logic lab=VDRV}
T {mirror of MP11} 1540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN13
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 0 {name=l111 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 230 0 0 {name=l112 sig_type=std_logic lab=e}
C {lab_pin.sym} 1280 200 0 0 {name=l113 sig_type=std_logic lab=s}
C {lab_pin.sym} 1320 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {mirror of MN10} 1340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MN14
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 270 0 0 {name=l115 sig_type=std_logic lab=e}
C {lab_pin.sym} 1320 330 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l117 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1320 300 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {mirror of MN11} 1340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MP15
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 130 0 0 {name=l119 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1720 70 0 0 {name=l120 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1680 100 0 0 {name=l121 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1720 100 0 0 {name=l122 sig_type=std_logic lab=VDRV}
T {mirror of MP12} 1740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 170 0 0 {name=l123 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1720 230 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1720 200 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {mirror of MN12} 1740 210 0 0 0.2 0.2 {}
T {output stage} 2100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=MN18
L=0.5
W=3
nf=1
mult='units'
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 -430 0 0 {name=l127 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 -370 0 0 {name=l128 sig_type=std_logic lab=d}
C {lab_pin.sym} 2080 -400 0 0 {name=l129 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2120 -400 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {cascode, 3 um per unit: Vgs 1.4 V at 100 uA with body effect, so VCAS stays below 2.7 V} 2140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MN16
L=0.3
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -280 0 0 {name=l131 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 -220 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -250 0 0 {name=l133 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 -250 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {unit current source, about 100 uA at VDRV, same bin as the replica} 2140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MN17
L=0.3
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 130 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 100 0 0 {name=l137 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2120 100 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {dummy gate, equal to MN16} 2140 110 0 0 0.2 0.2 {}
