* VDRV load in the operating point

* The operating point is taken with the carriers at zero, where the pre-drivers and the cell
* logic draw almost nothing from VDRV, and the follower gate then has to rise by about 200 mV
* when the carriers start, which the supply loop takes microseconds to do. This bench current
* carries the rail's average load under the carriers in the operating point (3.8 mA at -40 C
* to 4.7 mA at 85 C, from pout at tt), so that the gate starts at its loaded level, and ramps
* out over the first carrier period as the carriers take over. It is zero without carriers.
.subckt vdrv_preload rail
.param load_ma={carrier_peak > 0 ? 4.22 : 0}
bload rail 0 i={1e-3*load_ma*(1 + 1.68e-3*(temper - 27))*max(0, 1 - time*fcarrier)}
.ends vdrv_preload
