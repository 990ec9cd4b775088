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

Most runs take close to four Newton iterations a time point, but some take nearly twice as many, and they are the longest runs of CI. In the CI run of commit 6774ad2 these were the linearity bench at tt (7.05 a point against 3.80 and 4.20 at ss and ff), the wake-up bench at ff (7.20 against 4.10 and 4.67), the function bench at ff (6.61 against 4.40 and 4.81) and the stability bench at tt (11.85 against 3.11 and 3.56). The count is high from the first nanoseconds of such a run on, so it is not a late event in the run. The same deck at tt over its first 40 ns, run with plain `ngspice -b` in a copy of the CI run folder, gave:

| Options | Points | Iterations a point | CPU s |
|---|---|---|---|
| as in CI (reltol 5e-3) | 2530 | 6.9 | 215 |
| method=gear | 3696 | 10.0 | 451 |
| reltol 1e-3 | 4886 | 9.8 | 576 |
| rshunt=1e12 on every node | 2544 | 7.1 | 211 |
| trtol=7 in place of 12 | 2530 | 6.9 | 168 |

The run with trtol=7 placed exactly the same points with exactly the same iterations, so in this deck the step limit and the breakpoints set every step and the truncation error sets none. The extra iterations therefore come neither from trapezoidal ringing, nor from nodes that float between off devices, nor from steps that the error control stretches, and the cause is open. In the stability bench at tt the time goes into one low phase of the code clock, where every step of 8 ps or more fails to converge, and a run that starts from an operating point a few millivolts away passes through it at full steps (the note on the stability run time). The linearity run at tt differs in kind: it places about as many points as the run at ss, but each takes twice the iterations.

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
