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
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=logb}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VDRV}
T {2:1 P/N, balanced edges} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -280 0 0 {name=l6 sig_type=std_logic lab=logb}
C {lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 20 -250 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 40 -240 0 0 0.2 0.2 {}
T {master input, a clocked inverter of ENS while LOG is high} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MP2
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -420 0 0 {name=l9 sig_type=std_logic lab=mpu}
C {lab_pin.sym} 320 -480 0 0 {name=l10 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 -450 0 0 {name=l11 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 320 -450 0 0 {name=l12 sig_type=std_logic lab=VDRV}
T {no pass gate: at ss and -40 C a pass gate barely conducts near mid-rail} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MP3
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -320 0 0 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -380 0 0 {name=l14 sig_type=std_logic lab=mpu}
C {lab_pin.sym} 280 -350 0 0 {name=l15 sig_type=std_logic lab=logb}
C {lab_pin.sym} 320 -350 0 0 {name=l16 sig_type=std_logic lab=VDRV}
T {stacked, twice the pfet of an inverter} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MN3
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -220 0 0 {name=l17 sig_type=std_logic lab=mpd}
C {lab_pin.sym} 320 -280 0 0 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 -250 0 0 {name=l19 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 320 -250 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {stacked pair, twice minimum} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MN2
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -120 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l22 sig_type=std_logic lab=mpd}
C {lab_pin.sym} 280 -150 0 0 {name=l23 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 320 -150 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MN3} 340 -140 0 0 0.2 0.2 {}
T {master latch, low threshold so that it regenerates at ss and -40 C} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=MP4
L=0.35
W=1.68
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -420 0 0 {name=l25 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 -480 0 0 {name=l26 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 -450 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -450 0 0 {name=l28 sig_type=std_logic lab=VDRV}
T {lvt, least length 0.35 um; wide so that mb follows m} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -350 0 0 {name=MN4
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -320 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -380 0 0 {name=l30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 880 -350 0 0 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {lvt} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MP5
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -220 0 0 {name=l33 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 920 -280 0 0 {name=l34 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 -250 0 0 {name=l35 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 -250 0 0 {name=l36 sig_type=std_logic lab=VDRV}
T {lvt feedback} 940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MP6
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -120 0 0 {name=l37 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -180 0 0 {name=l38 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 880 -150 0 0 {name=l39 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 920 -150 0 0 {name=l40 sig_type=std_logic lab=VDRV}
T {on while LOG is low} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MN6
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -20 0 0 {name=l41 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 920 -80 0 0 {name=l42 sig_type=std_logic lab=m}
C {lab_pin.sym} 880 -50 0 0 {name=l43 sig_type=std_logic lab=logb}
C {lab_pin.sym} 920 -50 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {on while LOG is low} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 50 0 0 {name=MN5
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 80 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 20 0 0 {name=l46 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 880 50 0 0 {name=l47 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 50 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {lvt feedback} 940 60 0 0 0.2 0.2 {}
T {slave input, a clocked inverter of mb while LOG is low} 300 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP7
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 280 0 0 {name=l49 sig_type=std_logic lab=spu}
C {lab_pin.sym} 320 220 0 0 {name=l50 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 250 0 0 {name=l51 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 250 0 0 {name=l52 sig_type=std_logic lab=VDRV}
T {stacked, twice the pfet of an inverter} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=MP8
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 380 0 0 {name=l53 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 320 0 0 {name=l54 sig_type=std_logic lab=spu}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 320 350 0 0 {name=l56 sig_type=std_logic lab=VDRV}
T {on while LOG is low} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MN8
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 480 0 0 {name=l57 sig_type=std_logic lab=spd}
C {lab_pin.sym} 320 420 0 0 {name=l58 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 450 0 0 {name=l59 sig_type=std_logic lab=logb}
C {lab_pin.sym} 320 450 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {on while LOG is low} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MN7
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 580 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l62 sig_type=std_logic lab=spd}
C {lab_pin.sym} 280 550 0 0 {name=l63 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 550 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {stacked pair, twice minimum} 340 560 0 0 0.2 0.2 {}
T {slave hold, s holds the inverse of the stored enable} 900 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MP9
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 280 0 0 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 220 0 0 {name=l66 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 250 0 0 {name=l67 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 250 0 0 {name=l68 sig_type=std_logic lab=VDRV}
T {2:1 P/N} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 380 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 320 0 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 880 350 0 0 {name=l71 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 350 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MP10
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 480 0 0 {name=l73 sig_type=std_logic lab=shp}
C {lab_pin.sym} 920 420 0 0 {name=l74 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 880 450 0 0 {name=l75 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 450 0 0 {name=l76 sig_type=std_logic lab=VDRV}
T {minimum, full-strength feedback} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 580 0 0 {name=l77 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 520 0 0 {name=l78 sig_type=std_logic lab=shp}
C {lab_pin.sym} 880 550 0 0 {name=l79 sig_type=std_logic lab=logb}
C {lab_pin.sym} 920 550 0 0 {name=l80 sig_type=std_logic lab=VDRV}
T {on while LOG is high} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 680 0 0 {name=l81 sig_type=std_logic lab=shn}
C {lab_pin.sym} 920 620 0 0 {name=l82 sig_type=std_logic lab=s}
C {lab_pin.sym} 880 650 0 0 {name=l83 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 920 650 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {on while LOG is high} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 780 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 720 0 0 {name=l86 sig_type=std_logic lab=shn}
C {lab_pin.sym} 880 750 0 0 {name=l87 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 750 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum} 940 760 0 0 0.2 0.2 {}
T {enable drive, one inverter pair per unit so that LOG couples into it alike at every weight} 1500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=MP12
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -420 0 0 {name=l89 sig_type=std_logic lab=enp}
C {lab_pin.sym} 1520 -480 0 0 {name=l90 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 -450 0 0 {name=l91 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 -450 0 0 {name=l92 sig_type=std_logic lab=VDRV}
T {drives the enable inverters of 8 units} 1540 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MN12
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -320 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -380 0 0 {name=l94 sig_type=std_logic lab=enp}
C {lab_pin.sym} 1480 -350 0 0 {name=l95 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 -350 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {2:1 P/N} 1540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MP13
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -420 0 0 {name=l97 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -480 0 0 {name=l98 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1780 -450 0 0 {name=l99 sig_type=std_logic lab=enp}
C {lab_pin.sym} 1820 -450 0 0 {name=l100 sig_type=std_logic lab=VDRV}
T {one per unit} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -350 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -320 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -380 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 -350 0 0 {name=l103 sig_type=std_logic lab=enp}
C {lab_pin.sym} 1820 -350 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {one per unit} 1840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MP21
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -220 0 0 {name=l105 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -280 0 0 {name=l106 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1780 -250 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -250 0 0 {name=l108 sig_type=std_logic lab=VDRV}
T {one per unit} 1840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MN21
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -120 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -180 0 0 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 -150 0 0 {name=l111 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -150 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {one per unit} 1840 -140 0 0 0.2 0.2 {}
T {gate drive, one NAND and inverter per unit from LOG, so every weight has the same delay} 1500 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MP14
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 280 0 0 {name=l113 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 220 0 0 {name=l114 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 250 0 0 {name=l115 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1520 250 0 0 {name=l116 sig_type=std_logic lab=VDRV}
T {twice minimum, so the falling edge keeps pace with the rising one at every corner} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 350 0 0 {name=MP15
L=0.15
W=0.42
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 380 0 0 {name=l117 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 320 0 0 {name=l118 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 350 0 0 {name=l119 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 350 0 0 {name=l120 sig_type=std_logic lab=VDRV}
T {minimum, switches only with the enable} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 480 0 0 {name=l121 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1520 420 0 0 {name=l122 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 450 0 0 {name=l123 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 1520 450 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {minimum; LOG at the output end of the stack, as it switches last} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 580 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l126 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1480 550 0 0 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 550 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {minimum} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 650 0 0 {name=MP22
L=0.15
W=0.42
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 680 0 0 {name=l129 sig_type=std_logic lab=g}
C {lab_pin.sym} 1520 620 0 0 {name=l130 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1480 650 0 0 {name=l131 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 650 0 0 {name=l132 sig_type=std_logic lab=VDRV}
T {minimum, pulls the CS gate to VDRV} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MN22
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 780 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 720 0 0 {name=l134 sig_type=std_logic lab=g}
C {lab_pin.sym} 1480 750 0 0 {name=l135 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 750 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {minimum} 1540 760 0 0 0.2 0.2 {}
T {dummy drive, keeps the LOG and VDRV load independent of the code} 2100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MP19
L=0.15
W=0.84
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 280 0 0 {name=l137 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 220 0 0 {name=l138 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2080 250 0 0 {name=l139 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 2120 250 0 0 {name=l140 sig_type=std_logic lab=VDRV}
T {mirror of MP14} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 350 0 0 {name=MP20
L=0.15
W=0.42
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 380 0 0 {name=l141 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 320 0 0 {name=l142 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2080 350 0 0 {name=l143 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 350 0 0 {name=l144 sig_type=std_logic lab=VDRV}
T {mirror of MP15} 2140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MN19
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 480 0 0 {name=l145 sig_type=std_logic lab=dx}
C {lab_pin.sym} 2120 420 0 0 {name=l146 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 450 0 0 {name=l147 sig_type=std_logic lab=LOG}
C {lab_pin.sym} 2120 450 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {mirror of MN14} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MN20
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 580 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l150 sig_type=std_logic lab=dx}
C {lab_pin.sym} 2080 550 0 0 {name=l151 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 550 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {mirror of MN15} 2140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 650 0 0 {name=MP23
L=0.15
W=0.42
nf=1
mult='units'
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 680 0 0 {name=l153 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2120 620 0 0 {name=l154 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2080 650 0 0 {name=l155 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 650 0 0 {name=l156 sig_type=std_logic lab=VDRV}
T {mirror of MP22} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MN23
L=0.15
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 780 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 720 0 0 {name=l158 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2080 750 0 0 {name=l159 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 750 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {mirror of MN22} 2140 760 0 0 0.2 0.2 {}
T {output stage} 2700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -400 0 0 {name=MN18
L=0.5
W=3
nf=1
mult='units'
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 -430 0 0 {name=l161 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2720 -370 0 0 {name=l162 sig_type=std_logic lab=d}
C {lab_pin.sym} 2680 -400 0 0 {name=l163 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2720 -400 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {cascode, 3 um per unit: Vgs 1.4 V at 100 uA with body effect, so VCAS stays below 2.7 V} 2740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -250 0 0 {name=MN16
L=0.3
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -220 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -280 0 0 {name=l166 sig_type=std_logic lab=d}
C {lab_pin.sym} 2680 -250 0 0 {name=l167 sig_type=std_logic lab=g}
C {lab_pin.sym} 2720 -250 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {unit current source, about 100 uA at VDRV, same bin as the replica} 2740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MN17
L=0.3
W=0.42
nf=1
mult='units'
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 130 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 70 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 100 0 0 {name=l171 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2720 100 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {dummy gate, equal to MN16} 2740 110 0 0 0.2 0.2 {}
