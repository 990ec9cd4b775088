v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p139 lab=ROWF}
C {ipin.sym} -400 -360 0 0 {name=p140 lab=ROWS}
C {ipin.sym} -400 -320 0 0 {name=p141 lab=COLN}
C {ipin.sym} -400 -280 0 0 {name=p142 lab=CLK}
C {opin.sym} -400 -240 0 0 {name=p143 lab=ENS}
C {iopin.sym} -400 -200 0 0 {name=p144 lab=VDD18}
C {iopin.sym} -400 -160 0 0 {name=p145 lab=VSS}
T {decode, enb = !(ROWF | ROWS & COLN)} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 0 {name=l146 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -430 0 0 {name=l147 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -20 -400 0 0 {name=l148 sig_type=std_logic lab=ROWF}
C {lab_pin.sym} 20 -400 0 0 {name=l149 sig_type=std_logic lab=VDD18}
T {series pfet, twice minimum} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 0 {name=l150 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -430 0 0 {name=l151 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -400 0 0 {name=l152 sig_type=std_logic lab=ROWS}
C {lab_pin.sym} 220 -400 0 0 {name=l153 sig_type=std_logic lab=VDD18}
T {as MP1} 240 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 0 {name=l154 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -430 0 0 {name=l155 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -400 0 0 {name=l156 sig_type=std_logic lab=COLN}
C {lab_pin.sym} 420 -400 0 0 {name=l157 sig_type=std_logic lab=VDD18}
T {as MP1} 440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -220 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l160 sig_type=std_logic lab=ROWF}
C {lab_pin.sym} 20 -250 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {minimum} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 0 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -220 0 0 {name=l163 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -250 0 0 {name=l164 sig_type=std_logic lab=ROWS}
C {lab_pin.sym} 220 -250 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {minimum, the decode has 4.4 ns to settle} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -180 0 0 {name=l166 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -120 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -150 0 0 {name=l168 sig_type=std_logic lab=COLN}
C {lab_pin.sym} 220 -150 0 0 {name=l169 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 720 -370 0 0 {name=l170 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 -430 0 0 {name=l171 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 680 -400 0 0 {name=l172 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -400 0 0 {name=l173 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l174 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 -270 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l176 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -300 0 0 {name=l177 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 20 70 0 0 {name=l178 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 130 0 0 {name=l179 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l180 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 100 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {minimum pass gate} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l182 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 170 0 0 {name=l183 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l184 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 200 0 0 {name=l185 sig_type=std_logic lab=VDD18}
T {minimum pass gate} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP6
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 0 {name=l186 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 70 0 0 {name=l187 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 280 100 0 0 {name=l188 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 100 0 0 {name=l189 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l190 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 230 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l192 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 200 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {minimum} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 0 {name=l194 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 620 20 0 0 {name=l195 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 580 50 0 0 {name=l196 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 50 0 0 {name=l197 sig_type=std_logic lab=VDD18}
T {minimum, clocked feedback} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 180 0 0 {name=l198 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 120 0 0 {name=l199 sig_type=std_logic lab=mhp}
C {lab_pin.sym} 580 150 0 0 {name=l200 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 150 0 0 {name=l201 sig_type=std_logic lab=VDD18}
T {on while CLK is low} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 0 {name=l202 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 280 0 0 {name=l203 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 580 250 0 0 {name=l204 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 250 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {on while CLK is low} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 0 {name=l206 sig_type=std_logic lab=mhn}
C {lab_pin.sym} 620 380 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 350 0 0 {name=l208 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 350 0 0 {name=l209 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 20 570 0 0 {name=l210 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 630 0 0 {name=l211 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l212 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 600 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {minimum pass gate} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 0 {name=l214 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 670 0 0 {name=l215 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 700 0 0 {name=l216 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 700 0 0 {name=l217 sig_type=std_logic lab=VDD18}
T {minimum pass gate} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP10
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l218 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 570 0 0 {name=l219 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 280 600 0 0 {name=l220 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 600 0 0 {name=l221 sig_type=std_logic lab=VDD18}
T {2:1 P/N} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 0 {name=l222 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 730 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l224 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 700 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {minimum} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 580 0 0 {name=l226 sig_type=std_logic lab=shp}
C {lab_pin.sym} 620 520 0 0 {name=l227 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 580 550 0 0 {name=l228 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 550 0 0 {name=l229 sig_type=std_logic lab=VDD18}
T {minimum, clocked feedback} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 680 0 0 {name=l230 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 620 0 0 {name=l231 sig_type=std_logic lab=shp}
C {lab_pin.sym} 580 650 0 0 {name=l232 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 650 0 0 {name=l233 sig_type=std_logic lab=VDD18}
T {on while CLK is high} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 720 0 0 {name=l234 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 780 0 0 {name=l235 sig_type=std_logic lab=shn}
C {lab_pin.sym} 580 750 0 0 {name=l236 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 750 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {on while CLK is high} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 820 0 0 {name=l238 sig_type=std_logic lab=shn}
C {lab_pin.sym} 620 880 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 850 0 0 {name=l240 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 850 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {minimum} 640 860 0 0 0.2 0.2 {}
T {line driver to the P and N cells} 1000 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP13
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l242 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1020 570 0 0 {name=l243 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 980 600 0 0 {name=l244 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 600 0 0 {name=l245 sig_type=std_logic lab=VDD18}
T {drives two flop inputs and about 300 um of wire} 1040 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MN13
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 670 0 0 {name=l246 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1020 730 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l248 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 700 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {2:1 P/N} 1040 710 0 0 0.2 0.2 {}
