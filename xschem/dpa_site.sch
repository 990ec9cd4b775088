v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ROWF}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ROWS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=COLN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ENS}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD18}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {decode, enb = !(ROWF | ROWS & COLN)} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -430 0 0 {name=l10 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=ROWF}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=VDD18}
T {series pfet, twice minimum} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -430 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=ROWS}
C {lab_pin.sym} 220 -400 0 0 {name=l16 sig_type=std_logic lab=VDD18}
T {as MP1} 240 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -430 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -400 0 0 {name=l19 sig_type=std_logic lab=COLN}
C {lab_pin.sym} 420 -400 0 0 {name=l20 sig_type=std_logic lab=VDD18}
T {as MP1} 440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l23 sig_type=std_logic lab=ROWF}
C {lab_pin.sym} 20 -250 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -220 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -250 0 0 {name=l27 sig_type=std_logic lab=ROWS}
C {lab_pin.sym} 220 -250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum, the decode has 4.4 ns to settle} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -180 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -120 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -150 0 0 {name=l31 sig_type=std_logic lab=COLN}
C {lab_pin.sym} 220 -150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum} 240 -140 0 0 0.2 0.2 {}
T {clock inverse} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP4
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -370 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 -430 0 0 {name=l34 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 -400 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -400 0 0 {name=l36 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l37 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 -270 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 740 -290 0 0 0.2 0.2 {}
T {master, transparent while CLK is high} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 130 0 0 {name=l42 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {minimum pass gate} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l45 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 170 0 0 {name=l46 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l47 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 200 0 0 {name=l48 sig_type=std_logic lab=VDD18}
T {minimum pass gate} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP6
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 0 {name=l49 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 70 0 0 {name=l50 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 280 100 0 0 {name=l51 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 100 0 0 {name=l52 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l53 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l55 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 0 {name=l57 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 620 20 0 0 {name=l58 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 580 50 0 0 {name=l59 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 50 0 0 {name=l60 sig_type=std_logic lab=VDD18}
T {minimum, clocked feedback} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 180 0 0 {name=l61 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 120 0 0 {name=l62 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 580 150 0 0 {name=l63 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 150 0 0 {name=l64 sig_type=std_logic lab=VDD18}
T {on while CLK is low} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 0 {name=l65 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 280 0 0 {name=l66 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 580 250 0 0 {name=l67 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 250 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {on while CLK is low} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 0 {name=l69 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 620 380 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 350 0 0 {name=l71 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 350 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 640 360 0 0 0.2 0.2 {}
T {slave, transparent while CLK is low} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum pass gate} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 0 {name=l77 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 670 0 0 {name=l78 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 700 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 700 0 0 {name=l80 sig_type=std_logic lab=VDD18}
T {minimum pass gate} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP10
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 570 0 0 {name=l82 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 280 600 0 0 {name=l83 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 600 0 0 {name=l84 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 0 {name=l85 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 730 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 580 0 0 {name=l89 sig_type=std_logic lab=shp}
C {lab_pin.sym} 620 520 0 0 {name=l90 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 580 550 0 0 {name=l91 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 550 0 0 {name=l92 sig_type=std_logic lab=VDD18}
T {minimum, clocked feedback} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 680 0 0 {name=l93 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 620 0 0 {name=l94 sig_type=std_logic lab=shp}
C {lab_pin.sym} 580 650 0 0 {name=l95 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 650 0 0 {name=l96 sig_type=std_logic lab=VDD18}
T {on while CLK is high} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 720 0 0 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 780 0 0 {name=l98 sig_type=std_logic lab=shn}
C {lab_pin.sym} 580 750 0 0 {name=l99 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 750 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {on while CLK is high} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 820 0 0 {name=l101 sig_type=std_logic lab=shn}
C {lab_pin.sym} 620 880 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 850 0 0 {name=l103 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 850 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {minimum} 640 860 0 0 0.2 0.2 {}
T {line driver, held low in power-down so that no cell input sits above the unpowered VDRV} 1000 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=MP13
L=0.15
W=5.04
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 580 0 0 {name=l105 sig_type=std_logic lab=ensp}
C {lab_pin.sym} 1020 520 0 0 {name=l106 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 980 550 0 0 {name=l107 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 550 0 0 {name=l108 sig_type=std_logic lab=VDD18}
T {series pair, drives two flop inputs and about 300 um of wire with a short edge at ss and -40 C} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MP14
L=0.15
W=5.04
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 680 0 0 {name=l109 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1020 620 0 0 {name=l110 sig_type=std_logic lab=ensp}
C {lab_pin.sym} 980 650 0 0 {name=l111 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 650 0 0 {name=l112 sig_type=std_logic lab=VDD18}
T {series pair} 1040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MN13
L=0.15
W=1.68
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 720 0 0 {name=l113 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1020 780 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 750 0 0 {name=l115 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {2:1 P/N against the series pair} 1040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MN14
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 720 0 0 {name=l117 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1220 780 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 750 0 0 {name=l119 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 750 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {power-down clamp} 1240 760 0 0 0.2 0.2 {}
