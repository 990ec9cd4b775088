# Settled start of the constant-code benches

The pout, ripple18, ripple33 and stability benches hold one code for the whole run. They drive the core's decode lines (ROWF, ROWS, COLN, LSB) with fixed VDD18 levels from 50 ohm, and GCLK from a 112.5 MHz pulse source with 100 ps edges, into the line buffers of dubhe_polar_core. No logic acts in such a run, so the run needs no settle count. The pout and stability benches keep the gate-level logic beside the core, clocked and reset at the start, with each output loaded by the input capacitance of its line buffer (1.73 fF for buf_2 and 2.40 fF for buf_4, from the kit's typical liberty), so that its supply current is counted on VDD18. The logic is still counting its 16 settle clocks during most of the pout window, so its counter toggles where a settled logic would hold. That difference in its current is not measured.

## Fast-settle at the start

The first settled start held PD and FAST low from the operating point. At tt the output then ramped through the whole run (signoff sim of a 300 ns copy of pout at tt): 0.18 % in amplitude and 4.4 mrad in phase across the 100 ns window, which fails the phase row. The operating point is taken with the carriers at zero. When the carriers start, the VDRV load steps from the pre-drivers' crowbar current to their switching current, and VDRV dips. The dip couples through the follower's gate capacitance into its gate, which sat 46 mV below the reference and recovered through 1 Mohm and 1.8 pF (about 1.6 us). VCAS steps in the same way when the cells start, and recovers through its own filter in about 0.6 us.

The benches first held FAST high for the first 45 ns and release it with a 100 ps edge, as the logic does after power-down release. The fast-settle switches bring the follower gate and VCAS to their loaded levels, and the measurement windows open 10 ns after FAST falls. In the copy of pout at tt with FAST held until 45 ns, the follower gate stood 9 mV below the reference from 60 ns on and moved by 0.3 mV over the next 80 ns.

## Rail preload

Holding FAST for 45 ns was not enough. At tt and -40 C the operating point puts VDRV at 1.610 V, the loop's own level, with the follower gate at 1.811 V. When the carriers start, the pre-drivers and the cell logic draw about 4 mA from VDRV, and the follower needs its gate 215 mV higher to carry it. The fast-settle loop takes about 250 ns to get there with FAST closed. When FAST opened at 45 ns, the gate was still 70 mV short, the reference node then rose to the mirror's rail (2.97 V), and the gate crept up through the 1.5 Mohm filter at about 47 mV/us. VDRV sat near 1.542 V, 68 mV under its level, and moved 2.6 mV across the window, which gave 9.6 mrad and 0.51 % and failed both settling rows. The same deck with FAST held for the whole run still moved VDRV by 34 mV across the window. Both runs were copies of pout at tt and -40 C under `signoff sim`, with the follower gate, the reference node, VDRV and VCAS written out.

The constant-code benches now add a bench current from VDRV to ground that carries the rail's average load in the operating point (4.22 mA at 27 C, scaled by 1.68e-3 per degree to follow the measured 3.8 to 4.7 mA) and ramps to zero over the first carrier period. The operating point then has the follower gate at its loaded level (2.026 V at tt and -40 C), and the carriers take over the load without a step. The source is in benches/lib/steady_code.spice, is zero where the carriers are removed (stability), and is gone 54 ns before the measurement windows open. With it, pout at tt and -40 C read VDRV 1.6021 V at the start and 1.6022 V at the end of the window, 0.0009 % and 0.51 mrad, and 9.00 dBm where the run without it read 8.07 dBm.

With the preload in place the fast-settle switches now open at 25 ns. The pout window opens at 35 ns and holds 40 carrier periods, and the ripple, stability and model windows still open at 55 ns. The runs that compare the short pout window with the long one are in the note on simulation time.

## Check against the counted start

The pout bench with the counted start (reset pulse, 16 settle clocks and the logic's own FAST, window from 160 ns) was run at tt with the same netlists, package and options. Its saved output gave 10.140 dBm over the 30-period window of that deck, and the settled start gives 10.134 dBm over its 90-period window from 55 ns, 0.006 dB apart. Both runs were signoff sim at tt of copies of the two decks with extra probes, and both figures were computed from the saved output with the deck's own mixer formula.
