# Simulation time of the whole circuit

An array of 18 sites and 36 cells with ideal drivers (about 1100 transistors) took 64 s to set up in a plain ngspice run. Most of that went to model checks, and `set ng_nomodcheck` in .spiceinit, which the sign-off command also sets, cut it to about 10 s.

The whole circuit with the RTL in d_cosim (about 1850 transistors) needed about 130 time points a nanosecond at the default tolerances, and 7 to 8 CPU seconds per simulated nanosecond. The step is set by the error control, not by the step limit of the .tran card, since 20 ps and 50 ps gave the same points. Over 15 ns at tt:

| reltol | trtol | Time points | CPU seconds |
|---|---|---|---|
| 2e-3 | 12 | 1923 | 53 |
| 2e-3 | 30 | 1923 | 56 |
| 2e-3 | 12, gear | 2957 | 72 |
| 5e-3 | 12 | 1167 | 36 |
| 1e-2 | 12 | 723 | 28 |

Each deck now sets its own reltol: 2e-3 where a spur or an INL is measured, 5e-3 for power and settling, and 1e-2 for gate pulse timing in the function bench. Each whole-circuit run prints cpu_s_per_ns from its own log.
