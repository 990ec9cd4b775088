* The cells of bench no_array
.subckt dpa_driver IN LOG VDRV VSS
.ends
