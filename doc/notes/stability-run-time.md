# Run time of the stability bench at tt

The transient of the stability bench (91 ns, whole circuit at code 127 with the carriers removed) took 4729 and 4825 time points at ff and ss in the CI run of commit 6774ad2, but 7114 points, 662 of them rejected, and 84 307 Newton iterations at tt (1891 CPU s against 332 and 374 s). `signoff sim signoff/dubhe_polar.toml stability --corner tt` on commit 534ffa0, which holds the same circuits and deck, gave exactly the same counts (7114, 662, 84 307) and the same idle output (-74.026 dBm) in 1880 CPU s, so the slow run is deterministic.

## Where the time goes

The same deck, run with `save all` under the start-up file that signoff writes, kept the time points of that run. Everywhere but one stretch the step sits at the 20 ps limit of the .tran card, with a few finer steps at each edge of the code clock. From the falling edge of the code clock at 35.56 ns to its next rising edge at 40.0 ns, the step follows a saw tooth of 1, 2 and 4 ps: every attempt at 8 ps fails to converge in 10 Newton iterations and the step is cut by 8. That low phase of the clock holds about 1880 time points instead of about 220. With three accepted points to each rejected one, it accounts for about 630 of the 662 rejected points.

No node rings in that stretch. Every saved node is smooth from point to point, and no node moves further there than in the other low phases of the clock, except the nodes that follow the clock edge itself. The stretch is a Newton convergence failure, not an error-control pile-up.

The failure depends on the exact operating point. A plain ngspice run of the same deck and netlist without that start-up file found the operating point 1.1 mV away on the reference node of dpa_supply and 1.9 to 2.9 mV away on the self-bias nodes of the pre-drivers, all within reltol. That run converged through the same low phase at the 20 ps limit and took 4862 time points and 18 557 iterations (356 CPU s of transient), with an idle output of -74.109 dBm against -74.026 dBm. A second plain run, paused at 15 ns by a `stop when` and resumed, fell into the same kind of saw tooth right after the pause. The circuit at tt therefore passes near a state in which Newton fails from the predicted point at steps of 8 ps and more, and small changes of the starting state decide whether a run meets it.

The node or device that stops Newton was not found. The floating stack nodes of the gate-level flip-flops of dubhe_ctrl (for example x_119_, which swings 0.38 V above VDD18 in that phase) are candidates, because they sit on forward-biased junctions, but that was not shown.

## Attempts

The deck is unchanged. Two changes were tried at tt, and neither removed the stall:

| Change | Result |
|---|---|
| itl4=40, step limit 20 ps (the deck that signoff wrote, run under its start-up file) | 7114 points, 662 rejected, 84 307 iterations and -74.026 dBm, exactly as without it, so ngspice did not use the option here |
| itl4=40, step limit 100 ps (`signoff sim` at tt) | 2952 points, 499 rejected, 56 588 iterations, 1316 CPU s, idle output -71.18 dBm |

With the 100 ps limit the run still failed to converge at the larger steps, and the idle output moved by 2.8 dB, so that limit was not taken. VDRV and the follower gate moved by -0.28 mV and -0.061 mV across the window in that run, against -0.268 mV and -0.057 mV in the plain 20 ps run, so the bias is settled in both. A step limit above 20 ps is worth trying again once the stall is gone, checked against the 20 ps run and with the step limit halved.
