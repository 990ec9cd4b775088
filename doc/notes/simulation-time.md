# Simulation time of the whole circuit

The whole circuit holds about 1850 transistors below the logic, and 1044 more where the gate-level logic is in the deck (pout, pdcurrent, stability). Its cost per simulated nanosecond is set by the carrier. The pre-drivers, the carrier lines and the cells switch twice a period in each half, and the error control places most time points on those edges. Between them the step is limited by the print step of the `.tran` card, which ngspice takes as the largest step unless a fourth value is given. Device evaluation takes about three quarters of the analysis time, and each time point takes close to four Newton iterations. `set ng_nomodcheck`, which the sign-off command sets, keeps the setup of a run near 10 s.

## Step limits

The steady-state decks (pout, ripple18, ripple33) hold the step at 20 ps. A limit of 100 ps cut the points of pout by six, but its carrier amplitude then moved by 1 % and its phase by 10 mrad from one 20 ns block to the next, so those decks keep 20 ps.

The pout window is 40 carrier periods (5 code clocks) from 35 ns, with the fast-settle switches opened at 25 ns, where it was 90 periods from 55 ns. At tt and 27 C the short window read 9.143 dBm, 48.95 mW and 4.655 V against 9.146 dBm, 48.97 mW and 4.655 V from the long one in CI, and 0.004 % and 0.013 mrad of settling. At ss and -40 C it read 7.242 dBm against 7.266, and at ff and -40 C 10.722 dBm and 5.245 V against 10.726 dBm and 5.245 V. Each run took about 330 CPU s against 750 to 910 s. With reltol tightened to 1e-3 the short window from 55 ns read 9.147 dBm against 9.146. These were `signoff sim signoff/dubhe_polar.toml pout --corner tt --at temp=27` (and `--corner ss,ff --at temp=-40`) on copies of commit 534ffa0 with the new deck. A step limit of 50 ps with the short window moved the power by 0.08 dB and the phase settling to 3.8 mrad, over its 3 mrad row, so the 20 ps limit stays.

The ripple benches keep their window from 55 ns. A window from 35 ns read -68.4 dBc on VDD18 against -68.9 dBc, but -62.3 dBc on VDD33 against -64.2 dBc, so the earlier window was not taken.

The function bench steps up to 50 ps, which gave the same result as 20 ps at tt (0 errors) in 17 % less CPU time. A limit of 100 ps saved nothing more (24 770 points against 25 297, 0 errors), because the carrier and clock edges set the step.

The wake-up bench steps up to 50 ps as well. At tt it read 576.67 ns for both the wake-up and the bias settling, as the run with 20 ps did, in 1.97 against 2.81 CPU s per ns (`signoff sim signoff/dubhe_polar.toml wakeup --corner tt` on copies of commits 32eddaf and 5c0dcf5, which differ in no circuit and not in this deck).

The linearity bench keeps 20 ps. With 50 ps its INL at tt read 0.214 LSB against 0.162 LSB, in 3.95 against 5.83 CPU s per ns under a similar load (the same command for inl, on copies of commits 32eddaf and 0c6bdcf, which differ in no circuit and not in this deck), so the figure moved and the saving was not taken.

Device bypass stays off in every deck. With bypass=1 the high-impedance bias nodes drifted numerically under the carrier, and every steady-state figure sat on that ramp.

## Runs with more Newton iterations

Most runs take close to four Newton iterations a time point, but some take nearly twice as many, and they are the longest runs of CI. In the CI run of commit 6774ad2 these were the linearity bench at tt (7.05 a point against 3.80 and 4.20 at ss and ff), the wake-up bench at ff (7.20 against 4.10 and 4.67), the function bench at ff (6.61 against 4.40 and 4.81) and the stability bench at tt (11.85 against 3.11 and 3.56). In the CI run of commit e6ec2dc the linearity run at tt took 181 821 iterations for 21 591 accepted points (8.4 a point, 2171 CPU s) against 4.5 at ss and 4.9 at ff. The same deck at tt over its first 40 ns, run with plain `ngspice -b` in a copy of the CI run folder, gave:

| Options | Points | Iterations a point | CPU s |
|---|---|---|---|
| as in CI (reltol 5e-3) | 2530 | 6.9 | 215 |
| method=gear | 3696 | 10.0 | 451 |
| reltol 1e-3 | 4886 | 9.8 | 576 |
| rshunt=1e12 on every node | 2544 | 7.1 | 211 |
| trtol=7 in place of 12 | 2530 | 6.9 | 168 |

The run with trtol=7 placed exactly the same points with exactly the same iterations. ngspice prints "Reducing trtol to 1 for xspice 'A' devices" in every deck with a d_cosim or bridge, so the trtol of the deck is not the one in force there. Neither trapezoidal ringing nor nodes that float between off devices explain the extra iterations. In the stability bench at tt the time goes into one low phase of the code clock, where every step of 8 ps or more fails to converge (the note on the stability run time). The linearity run at tt differs in kind: it places about as many points as the run at ss, but each takes twice the iterations.

### Where the extra iterations start

The decks below are copies of the run folders that `signoff sim signoff/dubhe_polar.toml inl --corner tt` (and `--corner ss`) wrote on commit 0d8643d, run with plain `ngspice -b` under the start-up file that signoff writes, with the stop time of `.tran` shortened. Iterations are the transient iterations of `rusage all`, per accepted time point. CPU times are not compared, because other runs shared the machine.

| Deck | Stop time | Accepted points | Iterations a point |
|---|---|---|---|
| inl at tt | 10 ns | 600 | 4.30 |
| inl at tt | 20 ns | 1145 | 6.20 |
| inl at tt | 30 ns | 1696 | 7.55 |
| inl at tt | 40 ns | 2246 | 8.21 |
| inl at ss | 10 ns | 611 | 4.02 |
| inl at ss | 40 ns | 2218 | 4.07 |

The run at tt is normal for its first 10 ns and takes about 10 iterations a point from 20 ns on. Its operating point, after dynamic gmin stepping, holds all 18 site flip-flops set (node s at 1.8 V) and every cell enabled, so that both halves run at full code until the first falling CLK edge at 8.9 ns clears the sites and the cells drop out near 11 ns. The operating point at ss, found by true gmin stepping, leaves the sites near mid-rail and the cells off. The code of the linearity bench is 0 until the settle count ends, so this burst is an artefact of the starting state, and no figure is read before 150 ns.

### Bisection at tt

Every row is a 20 ns run of the tt deck. "Set start" is the tt deck with `.ic` holding the 18 site nodes s at 1.8 V and the 36 cell nodes s at 0 V in the operating point, which reproduces the burst of the plain deck, and "cleared start" holds the sites at 0 V and the cells at 1.5 V.

| Change | Accepted points | Iterations a point |
|---|---|---|
| plain deck | 1145 | 6.20 |
| abstol 1e-8 in place of 1e-10 | 1140 | 5.38 |
| abstol 1e-6 | 1132 | 5.63 |
| vntol 1e-3 in place of 1e-5 | 1141 | 5.18 |
| itl4=5 | 1145 | 6.20, the same run to the iteration |
| cleared start | 1202 | 4.52 |
| sites alone cleared by `.ic` | 1177 | 4.48 |
| set start | 1156 | 8.02 |
| set start at ss | 1164 | 4.33 |
| cleared start, cell nodes d at 0.8 V | 1129 | 4.49 |
| cleared start, follower gate and reference at 1.94 V | 1138 | 4.44 |
| cleared start, inner stack nodes of the cells at 0 V | 1127 | 4.54 |
| cleared start, inner stack nodes of the sites at 0 V | 1193 | 4.44 |
| set start, dpa_supply replaced by 1.62 V on VDRV | 1177 | 4.42 |
| set start, balun replaced by 200 ohm a side | 1166 | 6.43 |
| set start, follower gate held at 2.0 V | 1158 | 6.50 |
| set start, replica gates held at 1.62 V | 1360 | 11.73 |
| set start, cascode MNC shorted | 1140 | 4.26 |
| set start, follower MNO replaced by a controlled source | 1210 | 4.47 |
| set start, ideal capacitor of 1 pF, 100 fF, 30 fF or 1 aF on follower_drain | 1167 | 4.45 to 4.48 |
| set start, 30 fF on follower_supply | 1217 | 4.65 |
| set start, 30 fF on replica_top | 1148 | 8.13 |
| set start, `.options cshunt=1e-18` | 1146 | 7.66 |
| plain deck, cascode MNC shorted | 1127 | 4.24 |
| plain deck, cascode as nfet_g5v0d10v5 of L 0.5 um | 1138 | 6.30 |
| plain deck, cascode gate held at 3.29 V | 1142 | 5.92 |
| plain deck, cascode body on its source | 1163 | 4.41 |
| plain deck, follower body on its source | 1137 | 6.03 |
| plain deck, cascode with its body resistor network off (rbodymod=0) | 1139 | 5.96 |

The extra iterations need two things: the state that the full-code burst leaves behind, and the cascoded follower of dpa_supply with the cascode's body on VSS. Neither the drains of the cells, nor their inner stack nodes, nor the bias level alone carries that state, and the follower gate, the cascode gate and the model of the cascode device do not decide it. Tying the cascode body to its source, shorting the cascode, or replacing the follower each bring the run back to 4.3 to 4.5 iterations a point. The trap is fragile, as in the stalled stability run: an ideal capacitor of even 1 aF on the node between cascode and follower clears it in the set-start deck, but a 32 fF MIM capacitor at the same node left the plain deck at 7.74 iterations a point over 40 ns (2238 points, against 8.21). The device-level mechanism was not pinned down. The body resistor network of the cascode is not it, so what is left is its body effect or its junctions, with its source 2.8 V above its body at tt. The body of a native device lies in the substrate, so tying it to the source is no design option.

### Bench change that was dropped

For a while every deck that includes the RTL logic (inl, function and wakeup) started from an operating point with the 18 site flip-flops cleared (`.ic` on node s of each dpa_site, in the digital inputs of the benches). The power-down pulse of those benches cannot clear them, because it forces the site outputs low without touching the latch.

`signoff sim signoff/dubhe_polar.toml inl --corner tt` with this change on commit 0d8643d took 96 609 iterations for 21 405 accepted points (4.51 a point) and 817 s of transient analysis, against 181 821 iterations for 21 591 points (8.42 a point) and 2162 s in the CI run of commit e6ec2dc, which holds the same circuits. CI ran eight runs at once and this run shared the machine with fewer, so the iterations are the fairer measure of the saving. It read inl_lsb 0.1863, lsb_mv 6.7938 and worst code 120, against 0.1623, 6.8068 and 120 in CI. The amplitudes of the 22 non-zero codes of the two runs agree within 0.3 % (code 40 reads 0.27198 V against 0.27281 V), which is below the reltol of 5e-3 of the deck, and the fit of the line turns that into the 0.024 LSB between the two figures. The same deck with this change and reltol tightened to 1e-3, run with plain `ngspice -b` in a copy of that run folder and read by scripts/inl.tcl, gave inl_lsb 0.1571, lsb_mv 6.7992 and worst code 120 (34 278 points, 5.34 iterations a point). The figure thus moves by about 0.03 LSB with the tolerance alone, as much as with the starting state.

The change does not reach the other two slow runs, whose extra iterations come from other starting states (the wake-up bench starts in power-down, and the function bench runs full code after its settle count). With it, `signoff sim signoff/dubhe_polar.toml function --corner ff` took 168 412 iterations for 21 574 points (7.81 a point) against 8.44 in CI, and read 0 errors over 15 714 checked pulses (0 over 15 696 in CI). `signoff sim signoff/dubhe_polar.toml wakeup --corner ff` took 158 031 iterations for 17 789 points (8.88 a point) against 8.82 in CI, and read wakeup_ns and bias_settle_ns 575.56, final_mv 1066.1, tail_pct 0.178 and tail_mrad 0.553, against 575.56, 575.56, 1066.2, 0.030 and 0.846 in CI. Those decks run at reltol 1e-2, and the tail figures stay well inside their 0.5 % and 3 mrad. Both runs shared the machine with other work, so their CPU times (1616 s and 1438 s) are not compared with CI.

The change was taken back before it landed. In the CI run of commit d228063 the linearity run at ss stopped 0.4 ps into its transient with "Timestep too small", on the Vbe pnp of dpa_supply, after dynamic gmin stepping had failed on the operating point that the `.ic` lines forced. The 20 ns window at tt, ss and ff with `.nodeset` in place of `.ic` (copies of that CI's run folders, under signoff's start-up file) ran at every corner, but the operating point at tt still held every site set and took 5.3 iterations a point. The decks therefore start from the plain operating point again, with the extra iterations of the linearity run at tt.

Still open: the linearity run at tt, the wake-up and function runs at ff and the stability run at tt. Their starting states were not bisected. The same cascoded follower is the first suspect, because changes at its cascode removed the extra iterations in both the plain and the set-start deck at tt.

## Runs of one CI

The table is `tclsh scripts/bench_times.tcl build/signoff/dubhe_polar` on the CI run of commit 6774ad2 (the README's run). It sums the analysis time that ngspice reports in each run's logs. The decks of startup, units, mismatch and the array bench print no analysis time, and the logic and flow benches run no ngspice, so those are counted as runs without time.

| Bench | Simulated ns per run | Runs | CPU s, all runs | CPU s per run |
|---|---|---|---|---|
| pout | 155 | 10 | 8133 | 813 |
| function | 723 | 3 | 6430 | 2143 |
| inl | 363 | 3 | 4936 | 1645 |
| wakeup | 640 | 3 | 4299 | 1433 |
| model | 479 | 3 | 3218 | 1073 |
| stability | 91 | 3 | 2597 | 866 |
| cell_timing | 1100 | 3 | 1853 | 618 |
| ripple33 | 155 | 3 | 1259 | 420 |
| ripple18 | 155 | 3 | 1230 | 410 |
| pdcurrent | 65 | 1 | 227 | 227 |
| flow | none | 1 | not in the logs | |
| logic | none | 1 | not in the logs | |
| mismatch | none | 31 | not in the logs | |
| startup | none | 3 | not in the logs | |
| units | none | 3 | not in the logs | |

That run took 5841 s. With 34 200 CPU seconds of ngspice analysis in the logs above, 8 cores would need at least 71 minutes for those runs alone if they packed perfectly, so the 75 minutes of the plan cannot be met by the order of the runs. The largest shares are the ten pout runs (the rows at three temperatures and the DC power row at tt run separately, although the tt run at 27 C and the plain tt run hold the same conditions), the function bench (64 codes, up to 45 minutes at ff under full load) and the linearity bench.

The CI run of commit e6ec2dc, with the shorter pout window and cell timing sweep, took 4322 s (72 minutes), and the same command on its logs gives:

| Bench | Simulated ns per run | Runs | CPU s, all runs | CPU s per run |
|---|---|---|---|---|
| function | 723 | 3 | 6177 | 2059 |
| inl | 363 | 3 | 5008 | 1669 |
| pout | 79 | 10 | 4238 | 424 |
| wakeup | 640 | 3 | 3895 | 1298 |
| model | 479 | 3 | 2993 | 998 |
| ripple33 | 155 | 3 | 1178 | 393 |
| ripple18 | 155 | 3 | 1093 | 364 |
| stability | 91 | 3 | 1084 | 361 |
| cell_timing | 600 | 3 | 736 | 245 |
| pdcurrent | 65 | 1 | 186 | 186 |

That is 26 600 CPU seconds, or 55 minutes on 8 cores if the runs packed perfectly. The sign-off of the rows took 66 minutes, because the wake-up run at ff (1734 CPU s, with 7.2 Newton iterations a point) starts 37 minutes in and ends last.

The CPU time per simulated ns rose with the load: pout took 658 and 663 s at ff and ss with a few other runs beside it (`signoff sim signoff/dubhe_polar.toml pout --corner ss,ff --at temp=-40` on commit 5c0dcf5), and 813 s on average in CI.

The run of commit 1491893 holds the core on dpa_array and runs the ripple benches at reltol 5e-4 (the note on spur figures and tolerance). Its ripple runs took 626 to 732 CPU s each, against 364 to 393 s at 2e-3 in the run of e6ec2dc, and its wake-up runs started 48 minutes into the sign-off, against 37 minutes. That run had not ended when this was written, and with the wake-up run at ff still to come it cannot end within 75 minutes.
