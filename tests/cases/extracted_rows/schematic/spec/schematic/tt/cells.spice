* The cells of bench ripple18
.subckt dpa_array ROWF0 LOGP OUTP VCASP VDRVP VSS
xsite0 ROWF0 VSS VSS VSS VSS ens0 VSS VSS dpa_site
crowf0 ROWF0 VSS 40f
xcellp0 ens0 LOGP OUTP VCASP VDRVP VSS dpa_cell units=8
.ends
