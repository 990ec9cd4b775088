* dpa_array: the sites and the cells of both halves

.subckt dpa_array ROWF0 ROWF1 ROWF2 ROWF3 ROWS0 ROWS1 ROWS2 ROWS3 COLN0 COLN1 COLN2 COLN3
+ LSB0 LSB1 LSB2 GCLK PD LOGP LOGN OUTP OUTN VCASP VCASN VDRVP VDRVN VDD18 VSS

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

* P half: thermometer cells of 8 units, then the binary cells
xcellp0 ens0 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp1 ens1 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp2 ens2 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp3 ens3 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp4 ens4 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp5 ens5 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp6 ens6 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp7 ens7 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp8 ens8 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp9 ens9 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp10 ens10 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp11 ens11 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp12 ens12 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp13 ens13 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellp14 ens14 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
xcellpl2 ensl2 LOGP OUTP VCASP VDRVP VSS dpa_cell units=4
xcellpl1 ensl1 LOGP OUTP VCASP VDRVP VSS dpa_cell units=2
xcellpl0 ensl0 LOGP OUTP VCASP VDRVP VSS dpa_cell units=1

* N half: thermometer cells of 8 units, then the binary cells
xcelln0 ens0 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln1 ens1 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln2 ens2 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln3 ens3 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln4 ens4 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln5 ens5 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln6 ens6 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln7 ens7 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln8 ens8 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln9 ens9 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln10 ens10 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln11 ens11 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln12 ens12 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln13 ens13 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcelln14 ens14 LOGN OUTN VCASN VDRVN VSS dpa_cell units=8
xcellnl2 ensl2 LOGN OUTN VCASN VDRVN VSS dpa_cell units=4
xcellnl1 ensl1 LOGN OUTN VCASN VDRVN VSS dpa_cell units=2
xcellnl0 ensl0 LOGN OUTN VCASN VDRVN VSS dpa_cell units=1
.ends dpa_array
