# Driver supply: replica loop and reference

## Design
The unit current is a copy of the reference current. The reference flows into three unit devices (nfet_01v8, W 0.42, L 0.3, each its own instance) that stand under a copy of the cell cascode (nfet_g5v0d10v5, W 3, L 0.5, one per unit, gate on VCAS). The replica gates sit on the rail at the cells (VDRV_SENSE, wired to the P half after its 0.5 ohm distribution). The node where the reference meets the replica branch (reference) drives the follower gate through RF (1.5 Mohm) and CF (14.4 pF), which set the dominant pole of the loop. The loop therefore holds VDRV at the gate voltage at which a unit carries a third of the reference current.

A native shield device (MNSH) stands between the reference node and the replica cascode. Its gate sits at 0.7 of VDD33, so the replica cascode drain rests about 1.7 V (3.0 V supply) to 2.1 V (3.6 V supply) above VSS, close to the mean level of the cell drains during their on pulse. The unit current depends on that level by 1 to 4 %/V (the higher figure at 85 C and 3.0 V), so a replica drain at the reference node would read the wrong current. The shield also raises the impedance of the reference node and with it the loop gain.

The reference is the sum of two currents from one self-biased core on VDD33: a PTAT branch (pnp emitters 1 and 24, 6.5 kohm) and a Vbe branch (the unit emitter voltage copied onto 45 kohm). Each is mirrored 12 times into the reference node. The core mirror and the output mirror are thick-oxide pfets at W 10 and L 2. The two shares give a nearly flat temperature coefficient, so the remaining spread of the unit current comes from the res_high_po sheet corner. A weak pull-up and two kick devices (one on each mirror gate) start the core from its zero-current state.

VCAS comes from a 44 uA divider at 0.78 of VDD33. At 3.0 V this keeps the current-source drains near 0.8 V, so VDRV stays below 1.95 V at ss and 85 C. While FAST is high, 16 copies of the divider drive VCAS through their own tap, the follower gate is tied to the reference node and the cascode gate of the follower to VDD33. The copies have the same ratio by construction, so VCAS does not step when FAST falls.

In power-down the headers cut the reference, the follower drain, the divider and its fast copies, and VDRV, VCAS and the follower gate are pulled to VSS.

| Port of dpa_supply | Direction | Description |
|---|---|---|
| VDD33, VSS | supply | |
| PDH | input | power-down, VDD33 level |
| FASTH, FASTHB | input | fast-settle switches, VDD33 level |
| VCAS | input | cascode gate, for the replica cascode |
| VDRV | output | driver rail |
| VDRV_SENSE | input | rail at the cells, for the replica gates |

| Port of dpa_bias | Direction | Description |
|---|---|---|
| VDD33, VDD18, VSS | supply | |
| PD, FAST | input | power-down and fast settle from the logic, VDD18 level |
| VCAS | output | cascode gate of the cells and the replica |
| PDH | output | power-down at VDD33 level |
| FASTH, FASTHB | output | fast settle at VDD33 level, true and complement |

## Start-up
The first cut left VDRV at 1.59 V against 1.73 V when FAST opened after release, for three reasons found in scratch release runs at tt. The Vbe branch gate, which floats up to VDD33 in power-down, came down on its own 16 uA through the gates of 17 large pfets and took about 400 ns. The core mirror at L 4 put 4.5 pF on a node inside the self-biased loop, whose slow mode then decayed with about 110 ns after the kick. The fast-settle loop itself, 22 pF at the follower gate against the transconductance of the replica through the loaded follower (dVDRV/dVgate of 0.77 under the switched load), had a time constant of 60 to 100 ns. Once FAST opened with VDRV a few percent low, the reference node clipped at the mirror's rail and the follower gate could only creep through RF. The second kick device, the core at L 2 and the 14.4 pF gate capacitor with a 640 um follower remove all three.

The start-up bench ramps VDD33 and VDD18 from zero in 1 us with PD low, and in a second copy releases PD 0.5 us after the ramp, with FAST high for the first 32 code clocks (284 ns) in both cases. You get the figure with `signoff sim signoff/dubhe_polar.toml startup --corner C`. It is the time until the reference current, VDRV and VCAS stay within 1 % of their final values, judged on period means of the 0.9 GHz load.

| Corner | Power-on case | Release case | startup_ns | VDRV peak in the power-on case | bias_power_mw |
|---|---|---|---|---|---|
| tt | 116.7 ns | 225.6 ns | 225.6 | 1.80 V | 1.41 |
| ss | 124.4 ns | 255.6 ns | 255.6 | 1.69 V | 1.08 |
| ff | 98.9 ns | 191.1 ns | 191.1 | 1.93 V | 1.86 |

The VDRV peak includes the carrier ripple of the switched load. The bias power is the VDD33 power of both blocks without the follower current. The same run at tt with reltol 1e-4 instead of 1e-3 (the deck from the signoff run folder, `ngspice -b`) gives 117.8 ns and 225.6 ns, and 1.415 mW.

Both cases take FAST from the reset state of the settle counter. PD is the only reset of dubhe_ctrl, so the README and the datasheet ask you to hold PD high while the supplies come up. A scratch copy of the tt deck that `signoff sim signoff/dubhe_polar.toml startup --corner tt` wrote on commit 0d8643d, with FAST held low in the power-on case and the run taken to 8 us, and run with plain `ngspice -b` without the start-up file that signoff writes, shows what happens without that reset when the counter wakes with FAST low. VDRV then climbs by about 0.1 V/us.

| Time after the ramp | 0 | 1 us | 3 us | 5 us | 7 us |
|---|---|---|---|---|---|
| VDRV | 0.10 V | 0.22 V | 0.44 V | 0.64 V | 0.82 V |
| Reference current at the replica | 3 nA | 2 nA | 36 nA | 2.5 uA | 24 uA |

The settled case reads 1.72 V and 340 uA, so without FAST the bias needs well over 7 us, against 117 ns with it.

At the crossing ss_hot (`signoff sim tests/crossed/crossed.toml startup --corner ss_hot`) the release case does not settle: VDRV is 1.83 V when FAST opens against 1.92 V in the power-on case, the reference node then sits at 2.64 V, where the output mirror is in triode, and the follower gate creeps through RF at about 15 mV/us. The fast-settle loop is slower there because the unit's transconductance is lower at 85 C and the loop gain is 14 dB. The power-on case at ss_hot settles, with a VDRV peak of 1.985 V at the end of the ramp.

## Unit current
The units bench (`signoff sim signoff/dubhe_polar.toml units --corner C`) loads the rail with the average load of the two halves and holds the cell drains at their mean level during the on pulse. At tt its deck with reltol 1e-4 instead of 1e-3 gives a spread of 0.0994 % against 0.0993 %.

| Corner | VDRV | VCAS | Unit current | Replica unit | Spread per unit |
|---|---|---|---|---|---|
| tt | 1.719 V | 2.569 V | 113.2 uA | 113.1 uA | 0.10 % |
| ss | 1.639 V | 2.342 V | 95.4 uA | 95.2 uA | 0.20 % |
| ff | 1.804 V | 2.794 V | 135.1 uA | 135.2 uA | 0.05 % |

The crossings of tests/crossed/crossed.toml give the two ends of the spread (`signoff sim tests/crossed/crossed.toml units --corner C`). ss_hot is ss at 85 C and ff_cold is ff at -40 C with the supplies of their corner.

| Crossing | VDRV | Unit current | Replica unit | Spread per unit |
|---|---|---|---|---|
| ss_hot | 1.917 V | 96.2 uA | 95.9 uA | 0.39 % |
| ff_cold | 1.591 V | 132.8 uA | 132.7 uA | 0.09 % |
| ff_hot_low | 1.839 V | 127.0 uA | 127.9 uA | 0.88 %, not met |
| ss_rlow | 1.861 V | 123.3 uA | 123.4 uA | 0.14 % |
| ff_rhigh | 1.566 V | 103.2 uA | 102.8 uA | 0.52 %, not met |

The unit current spreads 1.38 times from ss_hot to ff_cold. VDRV at the cells stays within 0.001 mV of the replica gate at every corner, because both halves carry the same load through equal resistors.

## Loop in AC
The AC part of the stability bench runs a copy of both blocks on VDD33 through the package, loaded by 380 ohm. It prints VDD33 at that copy first, so you can see that the corner's supply reaches it.

| Corner | Run | VDRV over VDD33 at 10 MHz | Loop gain | Unity gain | Phase margin | Peaking |
|---|---|---|---|---|---|---|
| tt | stability bench | -46.8 dB | 27.1 dB | 0.15 MHz | 87 degrees | 0 dB |
| ss | stability bench | -48.1 dB | 26.3 dB | 0.12 MHz | 89 degrees | 0 dB |
| ff | stability bench | -45.6 dB | 25.9 dB | 0.16 MHz | 86 degrees | 0 dB |
| ss_hot | scratch | -43.3 dB, not met | 14.2 dB | 0.03 MHz | 100 degrees | 0 dB |
| ff_cold | scratch | -48.0 dB | 21.6 dB | 0.11 MHz | 93 degrees | 0 dB |
| ff_hot_low | scratch | -43.2 dB, not met | 19.2 dB | 0.08 MHz | 94 degrees | 0 dB |
| ss_rlow | scratch | -45.3 dB | 19.2 dB | 0.09 MHz | 95 degrees | 0 dB |
| ff_rhigh | scratch | -47.6 dB | 20.2 dB | 0.05 MHz | 94 degrees | 0 dB |

The scratch deck holds only the AC part of the bench with its own VDD18 source and the same header (`ngspice -b`), and gives -46.8 dB and 27.1 dB at tt as the bench does. At 3.0 V and 85 C the native cascode and the follower run at about 0.5 V each, so VDD33 reaches the follower drain at about -21 dB and VDRV through the follower's own output conductance. The first cut read -44.1 dB at ss_hot in the same kind of run.

## Mismatch
The mismatch bench (`signoff sim signoff/dubhe_polar.toml mismatch --corner tt -j 2`, 30 fixed-seed samples) gives sigma over mean of the full-scale current of 0.038, against 0.01. A scratch deck of 30 copies of dpa_bias and dpa_supply (seed 11, tt, `ngspice -b`) with a unit probe free of mismatch splits that spread by switching the mismatch of one group off at a time (mult = 1e12 on those devices only):

| Group without mismatch | Probe unit current, sigma | Reference current, sigma |
|---|---|---|
| none | 3.18 % | 2.49 % |
| replica units | 2.48 % | 2.49 % |
| core pfets MPA, MPB, MPT | 2.05 % | 0.64 % |
| core nfets, pnps and resistors | 3.2 to 3.3 % | 2.55 % |
| output mirror MPO, MPQ | 3.15 % | 2.39 % |
| shield, replica cascode, follower, dpa_bias | 3.18 % | 2.49 % |
| replica, core and output mirror | 0.04 % | 0.00 % |

The core pfets contribute 2.4 % and the three replica units 2.0 %. The core amplifies its mirror error, because the PTAT voltage (82 mV) absorbs the Vgs difference of the pair that the mirror's current error makes. The cells add about 0.2 %, since each instance draws its mismatch for mult equal to its weight.

Making the core pfets MPA, MPB and MPT W 20, L 4 with the output mirror left at L 2 brought the reference to 1.29 % and the probe to 2.26 %, but moved the temperature coefficient (the unit current at ss and -40 C fell to 92.8 uA, at ff and 85 C rose to 139.5 uA) and slowed the core. Core pfets at L 4 everywhere, as in the first cut, settle too slowly: with them the release case at tt took 944 ns (startup bench), with VDRV 1.8 % high 200 ns after release and decaying over 2 us. Each further replica unit costs 0.37 mW at tt and reduces that share as the square root of the count. Even with the core's share removed, a 1 % spread would need about 40 replica units (15 mW), so it is out of reach within the power budget. With today's balun a whole-circuit pout at ff and -40 C reads 5.50 V at nominal gain, so the +3 sigma gain (+11.5 %) would give about 5.72 V.

## Power
At tt the two blocks take 1.41 mW from VDD33 beside the 3.65 mA of the follower (startup bench, settled power-on case, row bias_power). Of the 429 uA, the replica takes 340 uA, the cascode divider 44 uA, the reference core about 43 uA and the shield divider 2 uA. The fast-settle copies of the divider draw 0.7 mA only while FAST is high.

## Power-down
A scratch run of both blocks with cells of 1, 2, 4 and 8 units and the current sources of the other 239 units, drains on VDD33, PD high, ff at 85 C (`ngspice -b`, 2 us) gives a highest current-source drain of 0.19 V, 0.005 uA from VDD33 and 0.037 uA from VDD18. The row itself is judged by the whole-circuit pdcurrent bench, which was not run here.

## Hold under the rail load
Both blocks with the switched inverter load of the start-up bench, FAST high for the first 300 ns and then open (tt, no device bypass, `ngspice -b`): between the first and the last 200 ns of the window from 0.5 to 3.5 us, VDRV moves by 1.63 mV and the follower gate by 2.13 mV (reltol 1e-3). With reltol 1e-4 the same run gives 1.66 mV and 2.17 mV.

## Whole-circuit runs
The whole-circuit decks of this branch include a test bench with device bypass on, which lets the follower gate drift numerically, so their figures below are marked with the bypass setting they ran with.

| Run | Corner | Bypass | Figures |
|---|---|---|---|
| `signoff sim signoff/dubhe_polar.toml wakeup --corner tt` | tt | on | wakeup_ns 571.1, bias_settle_ns 605.6, final amplitude 1114.6 mV, VDRV still rising by 0.3 mV/ns at the end |
| the same deck with bypass=0, `ngspice -b` | tt | off | wakeup_ns 570.0, bias_settle_ns 266.7, final amplitude 992.8 mV, VDRV 1.679 V at 300 ns after release and 1.687 V at 620 ns |
| `signoff sim signoff/dubhe_polar.toml pdcurrent --corner ff` | ff | on | ipd_ua 2.56 (2.65 uA from VDD18), pd_drain_max_v 0.202 |
| `signoff sim signoff/dubhe_polar.toml pout --corner ss --at temp=85` | ss, 85 C | on | pout_dbm 8.44, vdrain_peak_v 4.15, pdc_mw 54.8 |
| `signoff sim signoff/dubhe_polar.toml pout --corner ff --at temp=-40` | ff, -40 C | on | pout_dbm 11.68, vdrain_peak_v 5.34, pdc_mw 80.7 |

With bypass off, VDRV in the whole circuit at tt settles near 1.68 V, about 40 mV below the units bench, where the rail load is a resistor and a sine. That difference is not analysed yet. The pout runs with bypass off were not made.

## Crossings out of reach
The cells' on-current depends on their drain level, most at 85 C and 3.0 V (about 3 %/V near 1.9 V, 4 %/V near 1.55 V). The level itself is VDD33 less 0.81 of the swing, and the swing follows the unit current through the fixed balun. The sheet corner of res_high_po moves the current by 14 %, and no on-chip resistor is free of that corner, so the replica drain cannot follow it. ss_hot (R high, 1.89 V) and ff_hot_low (R low, 1.55 V) therefore pull the replica level in opposite directions at the same supply and temperature. At ff_rhigh the cells sit at 2.38 V, but the reference node (VDRV plus one native Vgs) is only 1.92 V, so the replica cannot reach the cells' level from below.

| Attempt | ss_hot | ff_hot_low | ss_rlow | ff_rhigh |
|---|---|---|---|---|
| First cut: replica cascode drain on the reference node, VCAS at 0.75 of VDD33 | 1.24 % | 2.27 % | 1.45 % | 0.55 % |
| VCAS from a divider between VDD33 and VDRV (scratch, units probe) | 0.04 % | 1.00 % | 0.40 % | 0.55 % |
| Shield at 0.72 of VDD33 with the VDRV divider (scratch) | 0.31 % | 0.76 % | 0.21 % | 0.48 % |
| Shield at 0.7 of VDD33, VCAS at 0.78 of VDD33, as built (units bench) | 0.39 % | 0.88 % | 0.14 % | 0.52 % |

The scratch figures are end values of a units probe, the built ones are the units bench's averages. Between ss_hot and ff_hot_low the best shield level leaves about 0.5 % at each.

## Open items
- fullscale_spread is 0.038 against 0.01, set by the core pfets and the replica (above).
- At ss and 85 C (crossing ss_hot) the release case leaves VDRV 4 % low when FAST opens and then creeps, so a wake-up at that corner would take microseconds. The wake-up row runs ss at -40 C only. The rejection at 10 MHz is -43.3 dB at ss_hot and -43.2 dB at ff_hot_low.
- ff_hot_low (0.88 %) and ff_rhigh (0.52 %) miss the 0.5 % of unit_ratio for the reasons above. Both are crossings outside CI.
- VDRV in the whole circuit (bypass off, tt) sits about 40 mV below its level in the units bench.
- The release times of the start-up bench hold under its rail load of one switched inverter a half. With the carriers running in the whole circuit, VDRV at tt is still settling when a 64-clock count ends (the bypass-off wake-up run above), so the output amplitude keeps rising for microseconds after READY. The wake-up row at tt is in signoff/pending.

## Attempts that were dropped
A divider between VDD33 and VDRV for VCAS tracked the gate voltage that the cells need and kept VDRV at 1.905 V at ss and 85 C. Its fast-settle copy returned 0.7 mA into VDRV while FAST was high, so VDRV stepped down by 20 mV when FAST fell. Without the copy, VCAS would need a divider current near 200 uA into VDRV to settle in time, more than a pre-driver takes without a carrier (28 uA at ss and -40 C in a scratch operating point), so VDRV would rise with the carrier removed.

A native level shift above the replica with a density-matched follower, biased in proportion to the reference, sat from -36 to +28 mV from the replica's gate level, because the rail load does not follow the reference. Closing the loop through the follower removes that error.

A Banba reference with the Vbe resistors across the two emitters settled at ss and -40 C into a state with both pnps nearly off and all the current in the resistors. The Vbe share comes from a separate branch instead.
