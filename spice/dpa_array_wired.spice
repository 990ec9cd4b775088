* dpa_array with estimated wiring

.subckt dpa_array ROWF0 ROWF1 ROWF2 ROWF3 ROWS0 ROWS1 ROWS2 ROWS3 COLN0 COLN1 COLN2 COLN3
+ LSB0 LSB1 LSB2 GCLK PD LOGP LOGN OUTP OUTN VCASP VCASN VDRVP VDRVN VDD18 VSS

* decode lines across the array, about 250 um each
crowf0 ROWF0 VSS 40f
crowf1 ROWF1 VSS 40f
crowf2 ROWF2 VSS 40f
crowf3 ROWF3 VSS 40f
crows0 ROWS0 VSS 40f
crows1 ROWS1 VSS 40f
crows2 ROWS2 VSS 40f
crows3 ROWS3 VSS 40f
ccoln0 COLN0 VSS 40f
ccoln1 COLN1 VSS 40f
ccoln2 COLN2 VSS 40f
ccoln3 COLN3 VSS 40f
clsb0 LSB0 VSS 40f
clsb1 LSB1 VSS 40f
clsb2 LSB2 VSS 40f
cgclk GCLK VSS 120f

* sites, site k at row k/4 and column k mod 4
xsite0 ROWF0 ROWS0 COLN0 GCLK PD ens0 VDD18 VSS dpa_site
xsite1 ROWF0 ROWS0 COLN1 GCLK PD ens1 VDD18 VSS dpa_site
xsite2 ROWF0 ROWS0 COLN2 GCLK PD ens2 VDD18 VSS dpa_site
xsite3 ROWF0 ROWS0 COLN3 GCLK PD ens3 VDD18 VSS dpa_site
xsite4 ROWF1 ROWS1 COLN0 GCLK PD ens4 VDD18 VSS dpa_site
xsite5 ROWF1 ROWS1 COLN1 GCLK PD ens5 VDD18 VSS dpa_site
xsite6 ROWF1 ROWS1 COLN2 GCLK PD ens6 VDD18 VSS dpa_site
xsite7 ROWF1 ROWS1 COLN3 GCLK PD ens7 VDD18 VSS dpa_site
xsite8 ROWF2 ROWS2 COLN0 GCLK PD ens8 VDD18 VSS dpa_site
xsite9 ROWF2 ROWS2 COLN1 GCLK PD ens9 VDD18 VSS dpa_site
xsite10 ROWF2 ROWS2 COLN2 GCLK PD ens10 VDD18 VSS dpa_site
xsite11 ROWF2 ROWS2 COLN3 GCLK PD ens11 VDD18 VSS dpa_site
xsite12 ROWF3 ROWS3 COLN0 GCLK PD ens12 VDD18 VSS dpa_site
xsite13 ROWF3 ROWS3 COLN1 GCLK PD ens13 VDD18 VSS dpa_site
xsite14 ROWF3 ROWS3 COLN2 GCLK PD ens14 VDD18 VSS dpa_site
xsitel2 LSB2 VSS VSS GCLK PD ensl2 VDD18 VSS dpa_site
xsitel1 LSB1 VSS VSS GCLK PD ensl1 VDD18 VSS dpa_site
xsitel0 LSB0 VSS VSS GCLK PD ensl0 VDD18 VSS dpa_site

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

* carrier line of the P half, one section per row, about 60 um of 1.4 um metal 2 each
rlogp0 LOGP logp0 5
clogp0 logp0 VSS 25f
rlogp1 logp0 logp1 5
clogp1 logp1 VSS 25f
rlogp2 logp1 logp2 5
clogp2 logp2 VSS 25f
rlogp3 logp2 logp3 5
clogp3 logp3 VSS 25f

* drain line of the P half, one section per row, wide metal 3 and 4
routp0 OUTP outp0 0.3
coutp0 outp0 VSS 20f
routp1 outp0 outp1 0.3
coutp1 outp1 VSS 20f
routp2 outp1 outp2 0.3
coutp2 outp2 VSS 20f
routp3 outp2 outp3 0.3
coutp3 outp3 VSS 20f

* P half: thermometer cells of 8 units, cell k on row k/4, then the binary cells on row 3
xcellp0 ens0 logp0 outp0 VCASP VDRVP VSS dpa_cell units=8
xcellp1 ens1 logp0 outp0 VCASP VDRVP VSS dpa_cell units=8
xcellp2 ens2 logp0 outp0 VCASP VDRVP VSS dpa_cell units=8
xcellp3 ens3 logp0 outp0 VCASP VDRVP VSS dpa_cell units=8
xcellp4 ens4 logp1 outp1 VCASP VDRVP VSS dpa_cell units=8
xcellp5 ens5 logp1 outp1 VCASP VDRVP VSS dpa_cell units=8
xcellp6 ens6 logp1 outp1 VCASP VDRVP VSS dpa_cell units=8
xcellp7 ens7 logp1 outp1 VCASP VDRVP VSS dpa_cell units=8
xcellp8 ens8 logp2 outp2 VCASP VDRVP VSS dpa_cell units=8
xcellp9 ens9 logp2 outp2 VCASP VDRVP VSS dpa_cell units=8
xcellp10 ens10 logp2 outp2 VCASP VDRVP VSS dpa_cell units=8
xcellp11 ens11 logp2 outp2 VCASP VDRVP VSS dpa_cell units=8
xcellp12 ens12 logp3 outp3 VCASP VDRVP VSS dpa_cell units=8
xcellp13 ens13 logp3 outp3 VCASP VDRVP VSS dpa_cell units=8
xcellp14 ens14 logp3 outp3 VCASP VDRVP VSS dpa_cell units=8
xcellpl2 ensl2 logp3 outp3 VCASP VDRVP VSS dpa_cell units=4
xcellpl1 ensl1 logp3 outp3 VCASP VDRVP VSS dpa_cell units=2
xcellpl0 ensl0 logp3 outp3 VCASP VDRVP VSS dpa_cell units=1

* carrier line of the N half, one section per row, about 60 um of 1.4 um metal 2 each
rlogn0 LOGN logn0 5
clogn0 logn0 VSS 25f
rlogn1 logn0 logn1 5
clogn1 logn1 VSS 25f
rlogn2 logn1 logn2 5
clogn2 logn2 VSS 25f
rlogn3 logn2 logn3 5
clogn3 logn3 VSS 25f

* drain line of the N half, one section per row, wide metal 3 and 4
routn0 OUTN outn0 0.3
coutn0 outn0 VSS 20f
routn1 outn0 outn1 0.3
coutn1 outn1 VSS 20f
routn2 outn1 outn2 0.3
coutn2 outn2 VSS 20f
routn3 outn2 outn3 0.3
coutn3 outn3 VSS 20f

* N half: thermometer cells of 8 units, cell k on row k/4, then the binary cells on row 3
xcelln0 ens0 logn0 outn0 VCASN VDRVN VSS dpa_cell units=8
xcelln1 ens1 logn0 outn0 VCASN VDRVN VSS dpa_cell units=8
xcelln2 ens2 logn0 outn0 VCASN VDRVN VSS dpa_cell units=8
xcelln3 ens3 logn0 outn0 VCASN VDRVN VSS dpa_cell units=8
xcelln4 ens4 logn1 outn1 VCASN VDRVN VSS dpa_cell units=8
xcelln5 ens5 logn1 outn1 VCASN VDRVN VSS dpa_cell units=8
xcelln6 ens6 logn1 outn1 VCASN VDRVN VSS dpa_cell units=8
xcelln7 ens7 logn1 outn1 VCASN VDRVN VSS dpa_cell units=8
xcelln8 ens8 logn2 outn2 VCASN VDRVN VSS dpa_cell units=8
xcelln9 ens9 logn2 outn2 VCASN VDRVN VSS dpa_cell units=8
xcelln10 ens10 logn2 outn2 VCASN VDRVN VSS dpa_cell units=8
xcelln11 ens11 logn2 outn2 VCASN VDRVN VSS dpa_cell units=8
xcelln12 ens12 logn3 outn3 VCASN VDRVN VSS dpa_cell units=8
xcelln13 ens13 logn3 outn3 VCASN VDRVN VSS dpa_cell units=8
xcelln14 ens14 logn3 outn3 VCASN VDRVN VSS dpa_cell units=8
xcellnl2 ensl2 logn3 outn3 VCASN VDRVN VSS dpa_cell units=4
xcellnl1 ensl1 logn3 outn3 VCASN VDRVN VSS dpa_cell units=2
xcellnl0 ensl0 logn3 outn3 VCASN VDRVN VSS dpa_cell units=1
.ends dpa_array
