* dubhe_polar_core: the analog macro below the logic

.subckt dubhe_polar_core VDD18 VDD33 VSS LOP LON PD ROWF0 ROWF1 ROWF2 ROWF3 ROWS0 ROWS1 ROWS2 ROWS3
+ COLN0 COLN1 COLN2 COLN3 LSB0 LSB1 LSB2 GCLK FAST OUTP OUTN

* line buffers from the logic to the array
xbuf_rowf0 ROWF0 VSS VSS VDD18 VDD18 rowf0_line sky130_fd_sc_hd__buf_2
xbuf_rowf1 ROWF1 VSS VSS VDD18 VDD18 rowf1_line sky130_fd_sc_hd__buf_2
xbuf_rowf2 ROWF2 VSS VSS VDD18 VDD18 rowf2_line sky130_fd_sc_hd__buf_2
xbuf_rowf3 ROWF3 VSS VSS VDD18 VDD18 rowf3_line sky130_fd_sc_hd__buf_2
xbuf_rows0 ROWS0 VSS VSS VDD18 VDD18 rows0_line sky130_fd_sc_hd__buf_2
xbuf_rows1 ROWS1 VSS VSS VDD18 VDD18 rows1_line sky130_fd_sc_hd__buf_2
xbuf_rows2 ROWS2 VSS VSS VDD18 VDD18 rows2_line sky130_fd_sc_hd__buf_2
xbuf_rows3 ROWS3 VSS VSS VDD18 VDD18 rows3_line sky130_fd_sc_hd__buf_2
xbuf_coln0 COLN0 VSS VSS VDD18 VDD18 coln0_line sky130_fd_sc_hd__buf_2
xbuf_coln1 COLN1 VSS VSS VDD18 VDD18 coln1_line sky130_fd_sc_hd__buf_2
xbuf_coln2 COLN2 VSS VSS VDD18 VDD18 coln2_line sky130_fd_sc_hd__buf_2
xbuf_coln3 COLN3 VSS VSS VDD18 VDD18 coln3_line sky130_fd_sc_hd__buf_2
xbuf_lsb0 LSB0 VSS VSS VDD18 VDD18 lsb0_line sky130_fd_sc_hd__buf_2
xbuf_lsb1 LSB1 VSS VSS VDD18 VDD18 lsb1_line sky130_fd_sc_hd__buf_2
xbuf_lsb2 LSB2 VSS VSS VDD18 VDD18 lsb2_line sky130_fd_sc_hd__buf_2
xbuf_gclk GCLK VSS VSS VDD18 VDD18 gclk_line sky130_fd_sc_hd__buf_4
xbuf_fast FAST VSS VSS VDD18 VDD18 fast_line sky130_fd_sc_hd__buf_2

* decode lines across the array, about 250 um each
crowf0_line rowf0_line VSS 40f
crowf1_line rowf1_line VSS 40f
crowf2_line rowf2_line VSS 40f
crowf3_line rowf3_line VSS 40f
crows0_line rows0_line VSS 40f
crows1_line rows1_line VSS 40f
crows2_line rows2_line VSS 40f
crows3_line rows3_line VSS 40f
ccoln0_line coln0_line VSS 40f
ccoln1_line coln1_line VSS 40f
ccoln2_line coln2_line VSS 40f
ccoln3_line coln3_line VSS 40f
clsb0_line lsb0_line VSS 40f
clsb1_line lsb1_line VSS 40f
clsb2_line lsb2_line VSS 40f
cfast_line fast_line VSS 40f
cgclk_line gclk_line VSS 120f

* sites, site k at row k/4 and column k mod 4
xsite0 rowf0_line rows0_line coln0_line gclk_line PD ens0 VDD18 VSS dpa_site
xsite1 rowf0_line rows0_line coln1_line gclk_line PD ens1 VDD18 VSS dpa_site
xsite2 rowf0_line rows0_line coln2_line gclk_line PD ens2 VDD18 VSS dpa_site
xsite3 rowf0_line rows0_line coln3_line gclk_line PD ens3 VDD18 VSS dpa_site
xsite4 rowf1_line rows1_line coln0_line gclk_line PD ens4 VDD18 VSS dpa_site
xsite5 rowf1_line rows1_line coln1_line gclk_line PD ens5 VDD18 VSS dpa_site
xsite6 rowf1_line rows1_line coln2_line gclk_line PD ens6 VDD18 VSS dpa_site
xsite7 rowf1_line rows1_line coln3_line gclk_line PD ens7 VDD18 VSS dpa_site
xsite8 rowf2_line rows2_line coln0_line gclk_line PD ens8 VDD18 VSS dpa_site
xsite9 rowf2_line rows2_line coln1_line gclk_line PD ens9 VDD18 VSS dpa_site
xsite10 rowf2_line rows2_line coln2_line gclk_line PD ens10 VDD18 VSS dpa_site
xsite11 rowf2_line rows2_line coln3_line gclk_line PD ens11 VDD18 VSS dpa_site
xsite12 rowf3_line rows3_line coln0_line gclk_line PD ens12 VDD18 VSS dpa_site
xsite13 rowf3_line rows3_line coln1_line gclk_line PD ens13 VDD18 VSS dpa_site
xsite14 rowf3_line rows3_line coln2_line gclk_line PD ens14 VDD18 VSS dpa_site
xsitel2 lsb2_line VSS VSS gclk_line PD ensl2 VDD18 VSS dpa_site
xsitel1 lsb1_line VSS VSS gclk_line PD ensl1 VDD18 VSS dpa_site
xsitel0 lsb0_line VSS VSS gclk_line PD ensl0 VDD18 VSS dpa_site

* enable wires from each site to its P and N cells, about 200 um
cens0 ens0 VSS 35f
cens1 ens1 VSS 35f
cens2 ens2 VSS 35f
cens3 ens3 VSS 35f
cens4 ens4 VSS 35f
cens5 ens5 VSS 35f
cens6 ens6 VSS 35f
cens7 ens7 VSS 35f
cens8 ens8 VSS 35f
cens9 ens9 VSS 35f
cens10 ens10 VSS 35f
cens11 ens11 VSS 35f
cens12 ens12 VSS 35f
cens13 ens13 VSS 35f
cens14 ens14 VSS 35f
censl2 ensl2 VSS 35f
censl1 ensl1 VSS 35f
censl0 ensl0 VSS 35f

* cascode bias and driver supply
xbias VDD33 VDD18 VSS PD fast_line vcas pdh fasth fasthb dpa_bias
xsupply VDD33 VSS pdh fasth fasthb vcas vdrv vdrvp dpa_supply

* bias distribution to the two halves
rvcasp vcas vcasp 2
rvcasn vcas vcasn 2
rvdrvp vdrv vdrvp 0.5
rvdrvn vdrv vdrvn 0.5
cvcas vcas VSS 50f
cvdrv vdrv VSS 100f

* rail decoupling
* With the 1.1 nH of its package loop (1 nH and the three VSS wires) each rail resonates near
* 500 to 550 MHz, between the fourth and sixth harmonics of the code clock, below the carrier.
* VDD18, nfet_01v8 gates (about 75 pF): keeps VDD18 within about 10 mV of VSS while a GCLK
* edge charges the sites, the line buffers and the decode lines (under 1 pC an edge)
xdecap18 VSS VDD18 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=470
* VDD33, nfet_g5v0d10v5 gates (about 50 pF) with 40 pF of MIM above them: returns the
* carrier-rate ripple of the follower current on chip rather than through the package
xdecap33 VSS VDD33 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=850
xdecap33m VDD33 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22

* the two halves
xhalfp LOP ens0 ens1 ens2 ens3 ens4 ens5 ens6 ens7 ens8 ens9 ens10 ens11 ens12 ens13 ens14 ensl2 ensl1 ensl0
+ OUTP vcasp vdrvp VSS dpa_half
xhalfn LON ens0 ens1 ens2 ens3 ens4 ens5 ens6 ens7 ens8 ens9 ens10 ens11 ens12 ens13 ens14 ensl2 ensl1 ensl0
+ OUTN vcasn vdrvn VSS dpa_half
.ends dubhe_polar_core
