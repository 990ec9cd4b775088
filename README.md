# dubhe-polar

dubhe-polar is a 7-bit digitally controlled power amplifier for the envelope path of a wideband digital polar transmitter, built as a SKY130 hard macro for a software-defined radio chip. It amplifies complementary 0.9 GHz carriers in two pseudo-differential halves into 50 ohm through a lumped balun, against a specification of at least 8 dBm at every corner. A 7-bit amplitude code, sampled by a 112.5 MHz clock, turns current cells on and off. Every quantity that sets the output amplitude is taken from a filtered node, so ripple on the shared 1.8 V and 3.3 V rails does not reach the output.

```
            CODE[6:0] CLK PD SETTLE                      VDD33 (balun feed)
                 |                                            |
           +-----v------+   ROWF ROWS COLN LSB   +----------+ |  +-------+
           | dubhe_ctrl |----------------------->| 18 sites |-+->|       |
           | decoder,   |   GCLK (gated)         | dpa_site |ENS |       |   OUTP +-------+
           | settle     |----------------------->| retime on|    | dpa_  |------->|       |
           | counter    |   FAST                 | CLK fall |    | half  |        | balun |--> 50 ohm
           +------------+---+                    +----------+    | (P)   |   OUTN |       |
                            |                                    +-------+------->|       |
   LOP ---> dpa_driver ---> LOG (P)          VCAS  +----------+  | dpa_  |        +-------+
   LON ---> dpa_driver ---> LOG (N)   <------------| dpa_bias |  | half  |
                                      VDRV +------------+     |  | (N)   |
                                      <----| dpa_supply |     |  +-------+
                                           +------------+     |
```

Each half holds 15 thermometer cells of 8 units in a 4 by 4 grid and three binary cells of 4, 2 and 1 units that share the sixteenth site. The 18 sites and 36 cells of both halves form dpa_array, one instance in the core, which is drawn in Magic by layout/dpa_array.tcl and signed off by signoff/dpa_array.toml. The whole-circuit benches of CI run its schematic with estimated wiring (spice/dpa_array_wired.spice), and `make extracted-rows` runs the rows that the specification judges on the layout with the extracted array in its place. A site decodes its enable as ROWF | (ROWS & COLN) and retimes it on the falling edge of the gated code clock, 4.4 ns after the decoder updates, so the decode glitch of a row handover never reaches a cell. Each cell then stores the enable in a flip-flop clocked by the falling edge of its own carrier line LOG and gates LOG with it. A cell therefore turns on or off only while its carrier is low and never emits a partial pulse. A disabled cell steers the carrier into a dummy gate of the same size, so the carrier line and the driver rail see the same load at every code.

The driver rail VDRV comes from a cascoded nfet_03v3_nvt source follower on VDD33, whose gate is driven through res_high_po and MIM capacitance by a replica loop: a reference current flows into three unit current sources under a copy of the cell cascode, with their gates on the rail at the cells. VDRV is the high level of every current-source gate, so the loop sets each unit's on-current as a third of the reference, independent of both rails to first order.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD18 | supply | 1.62 to 1.98 V | logic, line buffers, sites, level shifter inputs |
| VDD33 | supply | 3.0 to 3.6 V | driver supply, bias divider, reference; drains through the balun's feed |
| VSS | supply | 0 V | ground |
| LOP, LON | input | RF | complementary carriers, 0 dBm available from 50 ohm each, 0.9 GHz |
| CLK | input | VDD18 | code clock, 112.5 MHz, asynchronous to the carrier |
| CODE[6:0] | input | VDD18 | amplitude code, sampled on the rising edge of CLK |
| PD | input | VDD18 | power-down, active high |
| SETTLE[1:0] | input | VDD18 | settle count after power-down release: 16, 32, 64 or 96 clocks |
| READY | output | VDD18 | high once the settle count has ended |
| OUTP, OUTN | output | RF | cascode drains, biased at VDD33 by the balun's DC feed |

Hold PD high while VDD18 and VDD33 come up, and release it once both are within their ranges. PD is the only reset of dubhe_ctrl, so the settle count starts from a known state only after PD has been high with VDD18 up. After PD falls, the fast-settle switches are closed for the first half of the count. In the startup bench, whose rail load is one switched inverter a half, the bias nodes are within 1 % of their final values 191, 226 and 256 ns after the release at ff, tt and ss with 32 clocks of that (release case, CI run of commit e6ec2dc). With the carriers running in the whole circuit, VDRV at tt is still settling when a 64-clock count ends, so the output amplitude keeps rising for microseconds after READY. Strap SETTLE to 64 (the default) or 96 clocks in operation. The 16 and 32 clock straps raise READY before the bias has settled, and serve only simulations that start from a settled bias, such as the benches below.

## Balun ratio

The outputs see a differential load of 400 ohm, a ratio of 8 to the 50 ohm load (benches/lib/balun.spice, rdiff). The cells are current sources, so the drain swing is the cell current times that load, and the ratio is set by the drain limit of 5.5 V at ff, 3.6 V and -40 C, where the unit current is highest. There the settled pout bench reads 5.25 V at full code (CI run below). The mismatch run gives a full-scale current sigma of 3.7 %, and the +3 sigma gain takes the drain to about 5.43 V. A ratio of 415 ohm would reach 5.5 V at +3 sigma and add only 0.16 dB at the slow corner, so the ratio stays at 400 ohm with that margin for the drawn array. The note on output power at the slow corner gives the runs.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit e6ec2dc (72 minutes on 8 cores), except where a row names run 1491893. That is `.ci/run` on a clean clone of commit 1491893, which builds the core on dpa_array and runs the ripple benches at reltol 5e-4. Its other figures agree with those of e6ec2dc where they had been read when this was written (output power and function at every corner, to the printed digit), apart from the INL at ss and ff (0.18 and 0.47 LSB, a change of the size that the bench's tolerance gives), and the run had not ended. The whole-circuit benches run on the schematic netlists, with the schematic array and its estimated wiring (the two schematic halves in run e6ec2dc, the same circuit). The drawn array's own INL row runs on its extraction with its carrier lines driven from bench sources, where it is met at every corner. With the macro's own pre-drivers on those lines, the whole circuit on the extraction fails at ss: the pre-drivers do not swing the drawn carrier lines to their rail, and the cells do not follow the code. The whole-circuit rows that the specification judges on the layout have extracted figures at tt only, from `make extracted-rows` (below). The datasheet (doc/datasheet.md) gives every row at every corner, with its plots. A figure that misses its limit is listed in signoff/pending with its reason.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Function: missing, extra or partial pulses, second changes over 64 codes | 0 | 0 | 0 | 0 |
| Output power at full code, -40 / 27 / 85 C | at least 8 dBm | 8.99 / 9.14 / 9.07 dBm | 7.24 / 7.51 / 7.45 dBm, not met | 10.72 / 10.74 / 10.70 dBm |
| DC power at full code, both rails | at most 60 mW | 49.0 mW | | |
| Drain peak at full code, -40 / 27 / 85 C | at most 5.5 V | | | 5.25 / 5.23 / 5.22 V |
| Drain efficiency (stretch) | at least 30 % | 25.1 % | | |
| Amplitude INL, 15 thermometer and 8 binary codes | at most 2 LSB | 0.16 LSB | 0.19 LSB | 0.43 LSB |
| Spur from 50 mV, 10 MHz on VDD18, code 64 (run 1491893, at or below, see below) | at most -45 dBc | -74.7 dBc | -65.8 dBc | -68.3 dBc |
| Spur from 50 mV, 10 MHz on VDD33, code 64 (run 1491893) | at most -45 dBc | -64.6 dBc | -61.8 dBc | -66.1 dBc |
| Wake-up to within 0.5 dB, SETTLE 64 clocks | at most 1000 ns | 576.7 ns | 576.7 ns | 575.6 ns |
| Power-down current, both rails, 85 C | at most 20 uA | | | 3.05 uA |
| Model against transistors at full code | at most 0.5 dB | 0.16 dB | 0.08 dB | 0.18 dB |
| EVM of 64-QAM, slow-corner tables (model) | at most -30 dB | | -54.1 dB | |
| Follower peaking | at most 3 dB | 0 dB | 0 dB | 0 dB |
| Output with the carriers removed | at most -40 dBm | -74.0 dBm | -74.6 dBm | -73.4 dBm |
| VDRV over VDD33 at 10 MHz | at most -45 dB | -46.8 dB | -48.1 dB | -45.6 dB |
| Logic bench failures and unknown outputs, RTL and gates | 0 and 0 | 0 and 0 | | |
| Flow: violations, setup and hold slack (slow and fast Liberty) | 0, at least 0 ns | 0, 0.269 ns, 0.104 ns | | |
| INL across 30 mismatch samples (model), tt | at most 2 LSB | 0.28 LSB | | |
| Full-scale current spread across the mismatch samples, tt | sigma/mean at most 0.01 | 0.037, not met | | |
| INL of the drawn array alone, on its extraction (dpa_array.toml, run 1491893) | at most 2 LSB | 0.12 LSB | 0.29 LSB | 0.11 LSB |

### Extracted array in the whole circuit

The specification judges output power, INL, both spurs and the drain efficiency on the extracted layout. `make extracted-rows` runs those benches at tt with the merged extraction of the drawn array in place of its schematic. The table gives its record on commit 095bca8 beside the schematic figures at tt of the CI run above. At ss the whole circuit on the extraction fails: the pre-drivers do not swing the drawn carrier lines to their rail, so the cells do not take their enables from the code and the output does not follow it. It has not been run at ff.

| Row | Limit | Schematic, tt | Extracted, tt |
|---|---|---|---|
| Output power at full code, 27 C | at least 8 dBm | 9.14 dBm | 6.24 dBm, not met |
| DC power at full code | at most 60 mW | 49.0 mW | 55.9 mW |
| Drain efficiency (stretch) | at least 30 % | 25.1 % | 17.1 % |
| Amplitude INL | at most 2 LSB | 0.16 LSB | 0.61 LSB |
| Spur from 50 mV, 10 MHz on VDD18, code 64 | at most -45 dBc | -74.7 dBc (run 1491893) | -55.8 dBc |
| Spur from 50 mV, 10 MHz on VDD33, code 64 | at most -45 dBc | -64.6 dBc (run 1491893) | -51.6 dBc |

The extracted spurs come from the record's runs at reltol 2e-3, before the ripple benches moved to 5e-4. The extracted output power misses because the drawn cells and carrier lines draw 8.96 mA from VDRV against 4.44 mA on the schematic, which pulls VDRV down by 63 mV, and the current-source gates conduct for 31.9 % of the period against 37.1 % (the note on the extracted array).

## Benches

Every whole-circuit bench holds the package (three VSS bond wires of 0.33 nH and 0.07 ohm, and the supply wires) and the macro's own decoupling, with device bypass off.

| Bench | What it runs | Figures |
|---|---|---|
| function | whole circuit with the RTL of dubhe_ctrl, 64 codes at 112.5 MS/s with the carrier offset by 1/512, so that CLK walks across the carrier phase | errors: a missing, extra or partial gate pulse, or a second change within one code, per cell and carrier cycle |
| pout | whole circuit at full code with the gate-level logic, settled start, 44 ns window from 35 ns | output and DC power, drain peak, drain efficiency, gate conduction, VDRV load, settling of the carrier over the window |
| inl | whole circuit with the RTL, the 8 binary and 15 thermometer codes, one clock each | INL against the best-fit line |
| ripple18, ripple33 | whole circuit at code 64, 50 mV peak at 10 MHz on one rail, settled start | spur_dbc |
| wakeup | whole circuit with the RTL, full code, power-down released at 5 ns, SETTLE at 64 clocks | time to within 0.5 dB of the final amplitude, and until the bias nodes are within 1 % |
| pdcurrent | whole circuit with the gate-level logic in power-down, carrier and clock running | supply current, drain levels |
| stability | AC of the driver supply loop, and the whole circuit at full code with the carriers removed | peaking, rejection, idle output |
| cell_timing | cells of 1, 2, 4 and 8 units on a pre-driver, enable swept across the carrier | gate pulse widths, centre and width spreads, conduction |
| units | dpa_bias and dpa_supply with cells of every weight | current per unit against the replica, VDRV offset |
| startup | dpa_bias and dpa_supply from a supply ramp, PD low, and PD released | time until the reference and both bias nodes are within 1 % |
| mismatch | 30 fixed-seed DC samples of the 36 cells, the replica and the reference, composed by the model | INL and step error under mismatch, full-scale spread |
| model | tables from a staircase of the 128 codes on both halves and the balun, the model at full code, a settled full-code run of the whole circuit, and 64-QAM through the model | agree_db, evm_db |
| logic | self-checking bench and reset test of dubhe_ctrl, on its RTL and on its Yosys netlist with the kit's cell models | failures, unknown outputs |
| flow | the stock OpenROAD flow on dubhe_ctrl at the slow and fast corners with a 5 % derate | violations, setup and hold slack |
| array (dpa_array.toml) | the drawn array alone with bench carriers and the 23 linearity codes on its decode lines | INL |

The settled start of the constant-code benches (pout, ripple18, ripple33, stability and the model's transistor run) drives the decode lines from 50 ohm sources through the kit's line buffers, closes the fast-settle switches for 25 ns, and carries the VDRV load of the carriers in the operating point with a bench current that ramps out over the first carrier period (the note on the settled start). Without that current, VDRV sat 68 mV under the loop's level at tt and -40 C and crept through the window.

The ripple rows measure one thing: the larger of the two sidebands at 0.9 GHz plus and minus 10 MHz at the 50 ohm load, against the carrier, with a 50 mV peak sine at 10 MHz on the board side of one rail's package wire. The window is one ripple period (100 ns from 55 ns), which holds a whole number of periods of the carrier and of both sidebands, so each tone is read by a quadrature mixer without leakage from the others. They say nothing about other spurs (such as those of the code clock), about ripple at other frequencies, or about both rails at once. Both benches run at reltol 5e-4. The VDD33 figure agrees with a run at 2.5e-4 within 0.1 dB at tt. The VDD18 sideband lies at the simulator's noise floor: runs at tt at three tolerances read between -67.5 and -85.3 dBc, so its figure shows only that the spur is at or below about -67 dBc (the note on spur figures and tolerance).

## CI time

`make check` signs off both configurations at once: signoff/dubhe_polar.toml on all 8 cores, and signoff/dpa_array.toml on 3. The table comes from the logs of the CI run above through `tclsh scripts/bench_times.tcl`, which sums the analysis time that ngspice reports in each run. Runs share the cores, so their CPU time per simulated nanosecond rises with the load.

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
| flow | none | 1 | not in the logs | |
| logic | none | 1 | not in the logs | |
| mismatch | none | 31 | not in the logs | |
| startup | none | 3 | not in the logs | |
| units | none | 3 | not in the logs | |

The whole CI took 4322 s (72 minutes) on 8 cores, with the unit tests, the builds (netlists, logic, layout, extraction) and both sign-offs, within the 75 minutes of the plan. signoff/dubhe_polar.toml spent 3982 s on its rows and 291 s on its three planted faults, which run after the rows, and signoff/dpa_array.toml ran beside it in 1408 s of rows on the extraction and under a minute each of DRC, LVS, extraction and its fault. The longest single run was the function bench at ff with 2566 CPU s (43 minutes), under the 50-minute bound.

The runs start in the order of the locked rows, so the wake-up, model and stability runs start only after the output power, linearity and ripple runs, and the three array runs take three cores for the first 24 minutes. Taken away since the run before (commit 6774ad2, 97 minutes): half of each output power run (a window of 40 carrier periods from 35 ns in place of 90 from 55 ns, which gave the same figures within 0.03 dB) and 45 % of the cell timing bench (the enables swept across one carrier period in place of two). The stability run at tt, which took 1891 CPU s in that run, took 373 s in this one. Its stall depends on the exact operating point (the note on the stability run time). With the fast-settle switches released at 25 ns the tt run did not meet it, but nothing in the deck rules it out. Some runs still take twice the usual Newton iterations a time point (the linearity run at tt and the wake-up and function runs at ff), for a cause not yet found (the note on simulation time). The wake-up run at ff ended last, about 68 minutes into the sign-off.

The table and the times above are those of run e6ec2dc, whose ripple benches ran at reltol 2e-3. The run of commit 1491893, with both ripple benches at 5e-4, did not fit the plan. Its ripple runs took 626 to 732 CPU s each, against 364 to 393 s before, its function runs 2144 to 2155 s and its linearity runs at ss and ff 1776 and 1612 s, all under the load of 11 runs on 8 cores. Its wake-up runs started 48 minutes into the sign-off, against 37 minutes in e6ec2dc, and it had not ended 52 minutes in, when this was written. The wake-up run at ff took 1887 CPU s in run e6ec2dc, and the planted faults run after the rows, so that run cannot end within the 75 minutes of the plan. CI time is therefore open again.

## Open items

signoff/pending lists every row that is not met and every part that is not built, and CI prints it. In short:

- Output power at ss: 7.24 to 7.51 dBm against 8 dBm. The unit current spreads 1.49 times from ss to ff, and the drain limit at ff holds the balun ratio. Four attempts and the analysis are in the note on output power at the slow corner.
- Wake-up at tt in the run of commit 1491893: the bench printed no figure, because its own tail check found the carrier phase moving by 4.25 mrad between the two halves of the last 40 ns (limit 3 mrad, 0.08 % in amplitude). That run therefore fails the wake-up row at tt. The core on dpa_array changed only the order of the netlist, and the deck runs at reltol 1e-2, so a numerical cause is likely but was not shown. In run e6ec2dc the tail check passed at every corner.
- CI time: with the ripple benches at reltol 5e-4, which the VDD33 spur needs to settle, the sign-off runs past the 75 minutes of the plan (section CI time). The linearity run at tt and the wake-up and function runs at ff still take about twice the usual Newton iterations a time point (the note on simulation time).
- Full-scale spread under mismatch: 3.7 % sigma over mean against 1 %, set by the reference core's mirror and the three-unit replica.
- Output power on the extracted array: 6.24 dBm at tt and 27 C against 8 dBm (`make extracted-rows` on commit 095bca8, which met the INL and both spur rows on the extraction at tt). The drawn cells and carrier lines draw 8.96 mA from VDRV against 4.44 mA on the schematic, which pulls VDRV from 1.719 to 1.656 V, and the current-source gates conduct for 31.9 % of the period against 37.1 %. The power budget has to be set again with the drawn wiring (the note on the extracted array). The whole-circuit rows of CI stay on the schematic array with estimated wiring, because the extracted runs would take CI over its time. At ss the whole circuit on the extraction fails: the pre-drivers do not swing the drawn carrier lines to their rail, and the cells do not follow the code. ff has not been run on the extraction.

Two runs outside CI are recorded in the note on runs outside CI: the function bench with 50 ps added on the ROWF lines (0 errors at tt) and the wake-up at the 96-clock strap (861 ns at tt).

## Running

You need the tools of this machine: ngspice, xschem, Magic, KLayout, Yosys, Icarus Verilog, OpenROAD with the flow scripts at `$FLOW_HOME`, Tcl and the `signoff` command, which the project needs as its sign-off tool, with SKY130 at `$PDK_ROOT`. `make plots` also needs ImageMagick.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and the logic, then runs the function bench at tt |
| `make check` | builds everything, runs the unit tests and signs off both configurations |
| `make layout` | draws the array into build/layout |
| `make extracted` | extracts the drawn array and merges its parallel units |
| `make extracted-rows` | runs pout, inl, ripple18 and ripple33 at tt on the extracted array in the whole circuit, and writes their figures to build/extracted_rows/figures.txt |
| `make layout-picture` | writes the pictures of the drawn array |
| `make flow` | runs the stock OpenROAD flow on dubhe_ctrl in build/flow |
| `make flow-picture` | writes doc/dubhe_ctrl_flow.png from the flow's GDS |
| `make plots` | writes the datasheet's plots and results table from the last whole sign-off run |
| `make rowf-delay` | runs the function bench at tt with 50 ps added on the ROWF lines, in a copy |
| `make wakeup-settle96` | runs the wake-up bench at tt with SETTLE at 96 clocks, in a copy |

The test command of the project is `make check`, and CI (`.ci/run`) runs it. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.
