# Simulation time of the array

An array of 18 sites and 36 cells with ideal drivers (about 1100 transistors) took 64 s to set up in a plain ngspice run and 1.6 CPU seconds per simulated nanosecond, with steps limited to 50 ps. Most of the set-up time went to model checks; `set ng_nomodcheck` in .spiceinit, which the sign-off command also sets, cut it to about 10 s. Device evaluation takes about two thirds of the transient time, so the rate scales with the transistor count.

Each whole-circuit run prints cpu_s_per_ns from its own log.
