# Pre-driver edges, delay and duty

The first dpa_driver chain (last stage 50/115 um) gave a 102 ps rising edge at the far end of the LOG line. The line itself (60 ohm and 0.51 pF) sets a floor of about 38 ps, so the last stage must look like about 25 ohm. It is now 100/300 um with a fan-out taper of 1.5, 2.7 and 2.5.

The sine input limits the first stage (3.4 V/ns slope), which alone gave 320 ps of delay. Widening it to a fan-out of 1.5 cut the delay to 253 ps at tt.

The duty fell from 45 % to 41.4 % when the devices were split into 3 um fingers, because nfet_01v8 at 3 um per finger falls in a narrower bin with a trip point 0.1 V higher. Every stage now uses 5 um fingers, and stages 1 and 2 share finger width and P/N ratio. The duty is set by the feedback ratio R2/R1 of the self-biased input stage (R2 of 0.35 x 70 um gives 45 %, 0.35 x 25 um gives 37 %).

With only 20 pF of decoupling on VDRV, the 1 nH package inductance resonated near 1.1 GHz and the rail rippled by 108 mV. The driver rail needs about 50 pF close to the drivers.
