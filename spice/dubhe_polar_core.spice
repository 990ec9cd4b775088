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

* fast-settle line to the bias, about 250 um
cfast_line fast_line VSS 40f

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

* carrier pre-drivers, one for each half
xdriverp LOP logp vdrvp VSS dpa_driver
xdrivern LON logn vdrvn VSS dpa_driver

* sites and cells of both halves, with their decode, carrier and drain wiring
xarray rowf0_line rowf1_line rowf2_line rowf3_line rows0_line rows1_line rows2_line rows3_line
+ coln0_line coln1_line coln2_line coln3_line lsb0_line lsb1_line lsb2_line gclk_line PD
+ logp logn OUTP OUTN vcasp vcasn vdrvp vdrvn VDD18 VSS dpa_array
.ends dubhe_polar_core
