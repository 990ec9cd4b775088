# Settled start of the constant-code benches

The pout, ripple18, ripple33 and stability benches hold one code for the whole run. They drive the core's decode lines (ROWF, ROWS, COLN, LSB) with fixed VDD18 levels from 50 ohm, and GCLK from a 112.5 MHz pulse source with 100 ps edges, into the line buffers of dubhe_polar_core. No logic acts in such a run, so the run needs no settle count. The pout and stability benches keep the gate-level logic beside the core, clocked and reset at the start, with each output loaded by the input capacitance of its line buffer (1.73 fF for buf_2 and 2.40 fF for buf_4, from the kit's typical liberty), so that its supply current is counted on VDD18. The logic is still counting its 16 settle clocks during most of the pout window, so its counter toggles where a settled logic would hold. That difference in its current is not measured.

## Fast-settle at the start

The first settled start held PD and FAST low from the operating point. At tt the output then ramped through the whole run (signoff sim of a 300 ns copy of pout at tt): 0.18 % in amplitude and 4.4 mrad in phase across the 100 ns window, which fails the phase row. The operating point is taken with the carriers at zero. When the carriers start, the VDRV load steps from the pre-drivers' crowbar current to their switching current, and VDRV dips. The dip couples through the follower's gate capacitance into its gate, which sat 46 mV below the reference and recovered through 1 Mohm and 1.8 pF (about 1.6 us). VCAS steps in the same way when the cells start, and recovers through its own filter in about 0.6 us.

The benches now hold FAST high for the first 45 ns and release it with a 100 ps edge, as the logic does after power-down release. The fast-settle switches bring the follower gate and VCAS to their loaded levels, and the measurement windows open 10 ns after FAST falls. In the copy of pout at tt with FAST held until 45 ns, the follower gate stood 9 mV below the reference from 60 ns on and moved by 0.3 mV over the next 80 ns.

## Check against the counted start

The pout bench with the counted start (reset pulse, 16 settle clocks and the logic's own FAST, window from 160 ns) was run at tt with the same netlists, package and options. Its saved output gave 10.140 dBm over the 30-period window of that deck, and the settled start gives 10.134 dBm over its 90-period window from 55 ns, 0.006 dB apart. Both runs were signoff sim at tt of copies of the two decks with extra probes, and both figures were computed from the saved output with the deck's own mixer formula.
