# Cell timing bench

## Circuit

The bench drives one half's carrier line from the real dpa_driver. Its input is a 0.9 GHz sine of 0 dBm available from 50 ohm. VDRV comes from a fixed 1.65 V source through 1 nH and 0.2 ohm with 50 pF of decoupling, which stands in for dpa_supply (about 1.65 V at tt). You can move it with `--at vdrv=1.8`. The line has the four sections of dpa_half. Cells of 8, 4, 2 and 1 units sit on the last section, as cells 14, L2, L1 and L0 do, each with its own dpa_site and 40 fF of enable wire. The other 14 thermometer cells load the line as one instance with m per row, enabled in rows 0 and 2 and disabled in row 1, and one enabled and one disabled cell in row 3.

The code clock runs at two carrier periods plus 5 ps, and the decoded enable toggles on every clock. Each enable edge therefore lands 5 ps later in carrier phase than the one before. The run lasts 600 ns, and over the 500 ns after the first 100 ns each of the two edges steps through one whole carrier period in 10 ps (112 rising and 112 falling edges). The sites start in power-down, so every flip-flop starts from a known state. The first 100 ns are left out of every figure.

## Figures

| Figure | Meaning |
|---|---|
| min_pulse_ratio, max_pulse_ratio | shortest and longest gate pulse of any weight, relative to that weight's median (rows cell_pulse_shortest, cell_pulse_typical, cell_pulse_longest) |
| centre_spread_ps, width_spread_ps | spread across the four weights of the median pulse centre after LOG at the last section, and of the median pulse width (rows cell_centre_spread, cell_width_spread) |
| duty_pct | median gate pulse over the carrier period, both taken at half of VDRV (row gate_duty) |
| gate_delay_ps | pulse centre of the 8-unit cell after that of LOG |
| rail_ma | current from VDRV for the half, over the carrier cycles after which the swept enables do not change |
| sweep_rail_ma, driver_ma, cells_ma | current over the whole sweep, for the half, the pre-driver alone and the cells alone |
| load_shift_ps, rail_step_ua | change of the LOG edge and of the rail current while the 15 swept units are enabled |
| vdrv_drift_mv, g1_drift_mv | change of VDRV and of the pre-driver's self-bias node between the first and the last 100 ns |

The rail figure leaves out the cycles in which the swept enables change, because the bench toggles them every other cycle, far more often than any code does. Over the whole sweep the half draws about 0.09 mA more.

The enable is high for less than a clock period, because the site's line driver rises more slowly than it falls. Some bursts therefore hold one gate pulse instead of two, 31 of 225 at ss and 10 of 225 at tt, which puts the shortfall near 150 ps at ss and 50 ps at tt. That is a latency of the stored enable, not a partial pulse.

## Results

| Corner | tt | ss | ff | ss_hot | ff_cold | ff_hot_low | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|---|
| min_pulse_ratio | 0.994 | 0.993 | 0.996 | 0.993 | 0.994 | 0.995 | 0.994 | 0.995 |
| max_pulse_ratio | 1.007 | 1.007 | 1.008 | 1.008 | 1.008 | 1.008 | 1.008 | 1.008 |
| duty_pct | 37.5 | 36.9 | 37.2 | 35.8 | 39.1 | 37.2 | 36.8 | 37.4 |
| rail_ma | 2.14 | 2.06 | 2.30 | 2.17 | 2.09 | 2.30 | 2.07 | 2.29 |
| gate_delay_ps | 100.0 | 131.3 | 77.8 | 125.1 | 81.4 | 77.8 | 131.2 | 77.7 |

Both spreads stay below 0.002 ps at every corner. The two halves draw 4.27 mA from VDRV at tt, against a budget of 4.5 mA. The figures come from commit 7f7a979: `signoff sim signoff/dubhe_polar.toml cell_timing --corner tt,ss -j 2` for tt and ss, and `signoff sim tests/crossed/crossed.toml cell_timing --corner NAME` for the others, two corners at a time. VDRV stays at 1.65 V at every corner, so ff_hot_low differs from ff only in its logic supply. With VDRV at 1.8 V (`--corner tt --at vdrv=1.8`) the conduction reads 37.6 % and one half draws 2.38 mA, 4.75 mA for both halves.

## Run time and tolerances

The run lasted 1100 ns up to commit 534ffa0, so that the edges swept two carrier periods. The second period added only phases within 1 ps of those of the first, and the figures of the first 600 ns of that record are those of the whole: at tt, 0.99431 against 0.99423 for the shortest pulse, 1.00676 against 1.00712 for the longest and 37.537 % against 37.541 % conduction (pulse_widths.tcl on the CI record of commit 6774ad2, cut at 600 ns). The 600 ns deck at tt (`signoff sim signoff/dubhe_polar.toml cell_timing --corner tt`) gave the same three figures and spreads below 0.001 ps, in 35 035 time points and 347 CPU seconds, against 64 216 points and 585 s for the CI run of 1100 ns. The same deck with tests/faults/cell_slave_clock.patch applied to a copy read 0.0338 for the shortest pulse and 4.59 ps of width spread, so row cell_pulse_typical still catches that fault. With reltol 1e-3 the 600 ns deck at tt (a plain ngspice run of the deck that signoff wrote, with its start-up file) read 0.99365 for the shortest pulse, 1.00611 for the longest, 37.541 % conduction and spreads below 0.0001 ps, in 35 839 time points and 332 CPU seconds.

One run of 1100 ns took 480 to 670 CPU seconds, with two runs sharing a loaded machine, at reltol 5e-3 and about 64 000 time points. The step is set mostly by the 20 ps limit of the .tran card. With reltol 1e-3 the run at tt took 590 s and 65 700 time points and gave the same figures: 0.9943 against 0.9937 for the shortest pulse, 1.0070 against 1.0079 for the longest, 37.18 % against 37.21 % conduction, 2.137 mA for the rail in both, and spreads below 0.002 ps in both (`signoff sim` of the deck with reltol 1e-3 at tt, on the design of commit 0b0d9d5).
