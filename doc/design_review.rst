Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the requirements and the plan by hand and reported only faults that they could show. The table keeps each finding, its fix and the run that covers it. Runs named ``signoff sim`` are single-corner runs while working. Rows of ``signoff run`` are judged in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A cell latch transparent while the early carrier tap is low reopens while the gating carrier is still high, so a turning-off cell loses the end of its pulse and a turning-on cell emits a runt.
     - serious
     - The cell stores its enable in a flip-flop clocked by the falling edge of its own LOG, with clocked inverters at both inputs, clocked full-strength feedback in both stages and a low-threshold master latch, so that it resolves at ss and -40 C (dpa_cell).
     - Rows cell_pulse_shortest and cell_pulse_longest (bench cell_timing: enable arrival swept across one carrier period in 5 ps steps on the real pre-driver, every corner), the function rows, and the planted fault tests/faults/cell_slave_clock.patch, which the row cell_pulse_typical (the same sweep at tt) catches. The flip-flop resolution bench (tests/resolution, outside CI) bisects the enable arrival to the capture point.
   * - 2
     - The row-column decode glitches at a row handover (code 63 to 64), and a carrier-domain sample inside the dip drops a pulse.
     - serious
     - Each site retimes its decoded enable on the falling edge of the gated CLK, 4.4 ns after the decoder updates (dpa_site).
     - Rows function_typical and function (64 codes with every row handover both ways, CLK walking across the carrier phase). The run with 50 ps added on the ROWF lines (`make rowf-delay`, outside CI) gave 0 errors at tt.
   * - 3
     - The benches add up to 5 to 14 CPU hours, beyond the CI limit.
     - serious
     - Every bench but wakeup starts settled with the 16-clock strap, inl holds each code one clock, and planted faults aim at short benches.
     - Each whole-circuit run prints cpu_s_per_ns. The whole CI time is recorded in the README.
   * - 4
     - Output power, DC power, drain peak and efficiency budgets contradicted each other.
     - serious
     - The balun ratio is set from the drain limit and the stretch efficiency row is recorded as measured.
     - Rows pout_full, pdc_full, drain_peak and drain_efficiency (bench pout).
   * - 5
     - VDD33 ripple reaches VDRV through the unfiltered follower drain, giving -48 to -45 dBc.
     - serious
     - A second nfet_03v3_nvt cascodes the follower, with its gate on a filtered node (dpa_supply).
     - Row supply_rejection (the AC part of bench stability, VDRV over VDD33 at 10 MHz at every corner) and row spur_vdd33.
   * - 6
     - Power-down current was not measurable (d_cosim draws no current) and was not cut (native follower, divider foot).
     - serious
     - pfet_g5v0d10v5 headers on the follower drain, the divider top and the reference feed, driven through a level shifter; VCAS and VDRV pulled down; the logic's clock gated at its root; pout and pdcurrent run the gate-level logic on the kit's cells.
     - Rows pd_current and pd_drain (bench pdcurrent at ff and 85 C, carrier and clock running, printing the VDD18 and VDD33 shares and the highest current-source drain voltage).
   * - 7
     - Scaling the cell width moves the weights across model bins.
     - minor
     - A cell of weight k is one instance of the unit device with m = k, through the cell parameter ``units``.
     - Row unit_ratio (bench units, DC current per unit of the cells of 1, 2, 4 and 8 units and the replica).

A second reading of the plan found two more cases, both of which held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 8
     - Output power, INL and both ripple spurs are binding on the extracted layout, but every row sits in a configuration of kind models that simulates the schematic. Wiring in the drawn array that costs 0.8 dB would leave pout_full passing on the schematic.
     - serious
     - A configuration of kind analog for the drawn array, whose extracted netlist replaces the schematic in the pout, inl, ripple18 and ripple33 runs, held to the same limits and counted in the CPU budget.
     - signoff/dpa_array.toml signs the drawn array off on its extraction: DRC, LVS, and row array_inl (bench array, every corner), met. The core holds the array as one instance, and `make extracted-rows` runs pout, inl, ripple18 and ripple33 with its extraction at tt: on commit 095bca8 the INL and both spur rows were met there and the output power read 6.24 dBm, not met, because the drawn cells and carrier lines double the rail current. The CI rows run on the schematic array with estimated wiring, because the extracted runs would take CI over its time. That is listed in signoff/pending as extracted_rows, with the note on the extracted array. At ss the whole circuit on the extraction fails: the pre-drivers do not swing the drawn carrier lines to their rail, and the cells do not follow the code.
   * - 9
     - With SETTLE strapped to 16 or 32 clocks, READY rises at 142 or 284 ns, before the bias nodes have settled, and the fast-settle switches open with the nodes partly charged. The output is then wrong while READY is high.
     - serious
     - The port table of the README states that 64 (default) and 96 clocks are the straps for operation, and that 16 and 32 serve only simulations that start from a settled bias.
     - Row wakeup at the 64-clock strap. The 96-clock strap runs outside CI as `make wakeup-settle96` (861 ns at tt, the note on runs outside CI).

The first whole circuit was read again after it landed, with its own benches rerun at single corners and its bias nodes plotted. That reading found ten more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 10
     - Device bypass made the follower gate, VDRV and VCAS drift in simulation, so every steady-state figure sat on a numerical ramp.
     - serious
     - Device bypass is off in every deck, and every figure was run again. With bypass off, the settling rows then showed a real creep: the constant-code benches opened their windows with VDRV 68 mV under the supply loop's level, so they now carry the rail's load in the operating point (benches/lib/vdrv_preload.spice).
     - Rows pout_settled_amplitude and pout_settled_phase (bench pout, every corner at -40, 27 and 85 C). The wake-up measure prints no figure unless its own tail is settled (tests/unit/wakeup.test).
   * - 11
     - The gate-drive delay depended on the cell's weight, so the binary currents led the thermometer currents.
     - serious
     - Every unit of a cell has its own NAND and inverter onto its current-source gate and onto its dummy gate, and its own enable inverters (dpa_cell).
     - Rows cell_centre_spread and cell_width_spread (bench cell_timing with cells of 1, 2, 4 and 8 units on the real pre-driver, every corner), on the schematic. On the extraction of the unit groups the gate crosses its half level 181 ps after LOG in the eight-unit cell and 190 ps in the one-unit cell, from a scratch run (the note on the extracted array).
   * - 12
     - The unit current was not a copy of the reference: the replica sat at Vds = Vgs and VDRV sat 38 to 145 mV above the replica's gate level.
     - serious
     - The reference flows into a three-unit replica under a copy of the cell cascode, whose drain is held near the cells' drain level, and the replica's gates sit on the rail at the cells, so a loop through the follower sets VDRV (dpa_supply).
     - Rows unit_ratio, vdrv_offset and vdrv_rating (bench units, every corner), pout_full and drain_peak.
   * - 13
     - The power window did not close at 42 to 45 % conduction with 23 mW of driver power.
     - serious
     - The pre-driver sets the gate conduction near 37 %, the rail load is held near 4.3 mA, and the balun ratio is derived from the drain limit (README.md).
     - Rows gate_duty (bench cell_timing, every corner), pdc_full, pout_full and drain_peak (bench pout, which also prints the duty of one cell, the rail current and the output stage power). These hold on the schematic. With the extracted array at tt (`make extracted-rows`, commit 095bca8) the rail carries 8.96 mA and the duty is 31.9 %, so the window is open again on the layout.
   * - 14
     - A single-unit replica sets one random gain error for every cell, which no bench saw.
     - serious
     - The replica is three unit devices drawn apart, and the mismatch bench draws the replica and the reference devices.
     - Row fullscale_spread (bench mismatch, 30 fixed-seed samples at tt, printing the full-scale current of each). It is open: the spread is set by the reference core's mirror and the replica.
   * - 15
     - VSS was ideal in every bench, so no bench saw ground bounce.
     - serious
     - VSS reaches the macro through three bond wires (0.33 nH, 0.07 ohm each), with MOS and MIM decoupling between the rails inside the core.
     - Every whole-circuit bench (benches/lib/macro_tb.spice). Bench pout prints the bounce of the chip ground against the board.
   * - 16
     - The self-biased reference was only started from power-down with its supplies up.
     - serious
     - Kick devices start the reference core and the Vbe branch from zero current.
     - Row startup_supply (bench startup: supplies ramped from zero in 1 us with PD low, and PD held high and then released, every corner). Both cases take FAST from the settle counter's reset, which PD gives, so the README asks for PD high while the supplies come up. A scratch run at tt with FAST held low shows VDRV at only 0.82 V 7 us after the ramp (the note on the driver supply loop).
   * - 17
     - CI took 91 of its 120 minutes before extraction, mismatch and the model.
     - serious
     - Constant-code benches start from a settled core driven through the line buffers, with the rail's load carried in the operating point, the output power window is 40 carrier periods, the cell timing sweep one carrier period, the wake-up bench steps up to 50 ps, both configurations are signed off at once, and every bench has a time-out that it fits. The runs start in the order of the locked rows, which the project cannot change, so the wake-up runs start after the output power, linearity and ripple runs.
     - The CI time and the table of benches in README.md. The CI run of commit e6ec2dc took 72 minutes, within the 75 minutes of the plan, with no single run over 50 minutes (the longest 43 minutes). The run of commit 1491893, with the ripple benches at the tighter reltol of 5e-4 that their figures need, started its wake-up runs 48 minutes in. The wake-up run at ff took 1887 CPU s in run e6ec2dc, and the planted faults run after the rows, so that run cannot end within the 75 minutes, and the bound is not met with that tolerance.
   * - 18
     - The wake-up measure took its final value from the tail of its own run.
     - minor
     - The measure fails unless the tail is settled.
     - tests/unit/wakeup.test and row wakeup.
   * - 19
     - A settling test on a ripple bench would read the ripple as a ramp.
     - minor
     - Settling is judged in pout, which has no ripple and shares its settled start (rail preload, fast-settle for 25 ns) with the ripple benches.
     - Rows pout_settled_amplitude and pout_settled_phase.
