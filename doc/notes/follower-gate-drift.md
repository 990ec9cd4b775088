# Spurs without ripple: the follower gate drifts

The first ripple runs at tt gave -36.3 dBc (VDD18) and -37.2 dBc (VDD33) at 0.9 GHz plus and minus 10 MHz, both against -45 dBc and nearly equal. A run of the same deck with no ripple gave -35.6 dBc, so the sidebands do not come from the rails.

Per carrier period, that run showed the follower gate of dpa_supply rising from 2.41 V to 2.78 V between 40 and 260 ns, while the reference node stayed at 2.41 V. VDRV rose with it from 1.72 V to 1.98 V, and the output amplitude by 6 % across the 100 ns measurement window. The gate node is held only by 1 Mohm and 1.8 pF once the fast-settle switch opens at the eighth clock, and about 0.4 uA flows into it at the carrier (the follower's gate capacitance is about 1 pF against the 0.9 GHz ripple on VDRV). The source of that current is not found yet.

Both spur rows stay open until the follower gate holds its DC level under the carrier. The candidates are a larger gate capacitor, a lower filter resistance with the corner kept below 1 MHz, and less carrier ripple on VDRV from more decoupling close to the drivers.
