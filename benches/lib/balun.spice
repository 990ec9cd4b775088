* Lattice balun with centre-fed DC choke, elements of Q 15 at the carrier

.subckt balun P N FEED RF GND rdiff=400 rload=50 f0=0.9e9 q=15 cdrain=0.4p
.param x={sqrt(rdiff*rload)}
.param w0={2*3.14159265*f0}
.param llat={x/w0}
.param clat={1/(w0*x)}
.param lchoke={1/(w0*w0*cdrain)}

* centre-fed choke, each side resonating the drain capacitance
lchp FEED chp {lchoke}
rchp chp P {w0*lchoke/q}
lchn FEED chn {lchoke}
rchn chn N {w0*lchoke/q}

* lattice arms, with DC blocks in the inductor arms
l1 P a1 {llat}
r1 a1 b1 {w0*llat/q}
cb1 b1 RF 100p
c1 N a2 {clat}
r2 a2 RF {1/(w0*clat*q)}
c2 P a3 {clat}
r3 a3 GND {1/(w0*clat*q)}
l2 N a4 {llat}
r4 a4 b4 {w0*llat/q}
cb2 b4 GND 100p

* load
rload RF GND {rload}
.ends balun
