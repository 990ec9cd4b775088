# Cascode bias and driver supply, first cut

## Cascode gate voltage
The nfet_g5v0d10v5 cascode of 1 um per unit needs a gate-source voltage of about 1.9 V at 100 uA with its body at VSS, so VCAS had to be 2.9 V at tt, and an idle cell's thin-oxide drain then rose to 2.07 V. The cascode is now 3 um per unit (1.4 V at 100 uA) and VCAS was set to 0.75 of VDD33. It later moved to 0.78 of VDD33, for the reason given in Driver supply: replica loop and reference (Design).

## Reference current
A plain res_high_po from VDD33 spread the reference more than two times across the corners, because the sheet resistance alone moves 1.41 times between ss at 85 C and ff at -40 C and the headroom at 3.0 V adds more. The reference is now self-referenced: a 1:2 pfet mirror feeds a native diode over the replica, and a native sense follower puts Vgs(replica) minus Vgs(native) across a res_high_po. A weak pull-up and a kick device start it from the all-off power-down state. The unit current still spreads 1.67 times from ss at 85 C and 3.0 V to ff at -40 C and 3.6 V, against a budget of 1.5 times.

## Rejection of VDD33 ripple
The follower cascode rejects only about 21 dB at 0.6 V drain-source voltage, and the follower gate couples to its drain through Cgd. VDRV over VDD33 at 10 MHz reads -40 to -44 dB against -45 dB. A 3.7 pF follower gate capacitor reached -45 dB at tt but could not be charged within the fast-settle window. Closing it needs more cascode headroom or a regulated cascode.

## Other failures met
- The thick-oxide pfet gives 745 ohm at W 10 um, so the first headers and mirror were too small and were widened.
- Closing the header kicked the native cascode gate to 4.1 V, which decayed over microseconds. A pfet driven by FASTHB now holds that gate at VDD33 during the fast settle.
- A 4 um fast-settle switch on VCAS was too slow and is now 20 um.
- The follower's VDRV depends on its load current, because the native device is near zero threshold. With no rail load VDRV rose from 1.76 V to 2.35 V in the units bench, which now loads the rail with 330 ohm.
