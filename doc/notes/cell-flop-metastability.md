# Runt gate pulses from a slow cell flip-flop

With ratioed weak keepers (L 2 um) in the cell flip-flop, the cell timing bench at tt found gate pulses down to 0.41 of the median width. They came in runs of about seven consecutive enable arrivals, each 10 ps apart, just after the falling LOG edge. The master captured a mid-level value, and its regeneration loop was only as strong as the weak keeper, so it resolved after LOG had risen again and the gate pulse started late.

The keepers were replaced by clocked inverters of full strength, off while the pass gate conducts, in both stages of dpa_cell and dpa_site. The same sweep then gave 0.998 to 1.003 of the median width at tt (cell_timing, `signoff sim signoff/dubhe_polar.toml cell_timing --corner tt`).
