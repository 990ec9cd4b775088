# The extracted array

signoff/dpa_array.toml signs the drawn array off on its own extraction with the parallel units merged. `make extracted` runs `signoff extract` on the configuration and then scripts/merge_units.tcl, which merges each set of equal parallel units into one device with m: 2050 devices against 6194 before the merge. signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. The unmerged extraction was not simulated: a 42 ns run of it was stopped after 24 minutes, at least six times as long as the merged run.

## Wiring of the unit slice

Up to commit 534ffa0 every internal net of a unit slice (enb, en, gn, gx, g, dn, dx, gd, d) ran on an m2 track at minimum pitch through each channel that it used, over the whole length of its cell. Each of them carried 17 to 20 fF per unit, ten to twenty times its device load, and no cell gate switched on the extraction. The gating NAND pulled its output only from 1.7 V to about 0.3 V within the 0.42 ns carrier pulse, and the current-source gate rose to 0.34 V at most.

The slice now keeps each net local and joins the units on one line per net, as the array layout note describes: gn, g, dn and gd on m4 lines over the slice, en and enb on one track in the top channel, and gx, dx and d on their one bottom track. The devices of each chain stand side by side, and the four switching nets take the slots nearest the devices. The schematic and the device sizes are unchanged.

The table gives the wiring capacitance of each net, summed over the capacitors of build/array/dpa_array_merged.spice that `make extracted` writes. The one-unit cell is N cell L0 and the eight-unit cell is P cell 0. The device load of gn and g is about 2 to 3 fF per unit.

| Net | One unit, 534ffa0 | One unit, now | Eight units, 534ffa0 | Eight units, now | Per unit of eight, now |
|---|---|---|---|---|---|
| gn | 19.2 fF | 7.6 fF | 153 fF | 61 fF | 7.6 fF |
| g | 18.2 fF | 6.2 fF | 145 fF | 49 fF | 6.1 fF |
| dn | 18.9 fF | 7.0 fF | 151 fF | 55 fF | 6.9 fF |
| gd | 16.7 fF | 6.2 fF | 133 fF | 49 fF | 6.1 fF |
| en | 19.0 fF | 9.7 fF | 151 fF | 77 fF | 9.6 fF |
| enb | 19.6 fF | 13.6 fF | 155 fF | 107 fF | 13.4 fF |

LOGP, the carrier line of the P half with its 127 units, 18 flip-flops and bus, fell from 1066 fF to 896 fF, or 7.1 fF per unit on average. The whole array holds 21.7 pF of wiring, against 29.9 pF before.

A scratch Magic extraction of the slice of commit 0f6a4f6 alone, flattened with its tracks labelled, shows where the rest of the capacitance lies. Without m4 and via3 the four switching nets read 4.0 to 5.5 fF, so each m4 line adds about 2.2 fF, most of it as fringe to the tracks below. Without m3 as well they read 2.3 to 3.4 fF, so each jumper adds 1.7 to 2 fF. The jumper spans the slice from the bottom to the top channel (about 12 um), a height set by the template that the slice shares with the flip-flop, and the m4 line spans the width of the slice (15 um). A figure of 2 to 3 fF per unit therefore needs a shorter and narrower slice, which is open.

The slice reached this form in three steps, each measured on the one-unit cell of the array extraction.

| Step | gn | g | dn | gd |
|---|---|---|---|---|
| local tracks and six m4 lines, first column order and slots (not committed) | 9.7 fF | 9.8 fF | 9.5 fF | 7.7 fF |
| chains side by side, switching nets in the slots nearest the devices (commit 759fbec) | 7.9 fF | 6.7 fF | 7.4 fF | 6.8 fF |
| en and enb on the top channel, four m4 lines 2.45 um apart, jumpers 1.4 um apart both ways (commit 0f6a4f6) | 7.6 fF | 6.2 fF | 7.0 fF | 6.2 fF |

In the first step most of the coupling was between jumpers of different nets at a pitch of 0.7 um. A pitch of 1.8 um for the jumpers of the switching nets was tried as well. In the extraction of the slice alone it raised gd to 9.6 fF, because its jumper then found room only 6 um from its own devices.

## Array bench on the extraction

`signoff sim signoff/dpa_array.toml array --corner tt` gave an output at every code, with the layout of commit 0f6a4f6 extracted by `make extracted` and the bench of commit 3fdbac6.

| Figure | Extracted, tt | Extracted, tt, reltol 1e-3 | Extracted, ss | Extracted, ff | Schematic (`--schematic`), tt |
|---|---|---|---|---|---|
| array_inl | 0.4409 LSB, worst at code 0 | 0.4412 LSB | 1.915 LSB, worst at code 0 | 0.0643 LSB, worst at code 32 | 0.3656 LSB, worst at code 120 |
| LSB amplitude (lsb_mv) | 2.972 mV | 2.973 mV | 1.039 mV | 4.490 mV | 6.884 mV |
| VDRV current at code 120 (vdrv_ma) | 8.223 mA | 8.223 mA | 7.447 mA | 8.584 mA | 1.869 mA |

The ss and ff columns come from the same command with `--corner ss` and `--corner ff`. The reltol column is the deck that signoff wrote for the tt run, run again in ngspice with reltol 1e-3 in place of the bench's 2e-3 and read with `tclsh scripts/array_inl.tcl`. The ss deck, run the same way, gave 1.9156 LSB, 1.0389 mV and 7.447 mA against 1.9153 LSB, 1.0387 mV and 7.447 mA. The bench prints vdrv_ma, the average current of the rail source over six carrier periods of code 120, the last code of the bench.

The array_inl row is met at every corner, with little margin at ss. The LSB amplitude is 43 % of the schematic's, and the rail current is 4.4 times as high. A 16 ns ngspice run of the tt deck that signoff wrote, with LSB0, ROWS0 and COLN0 held high so that the one-unit cells and thermometer cell 0 are on, shows the cause. That run is a scratch run, not a bench of the project. In P cell 0 the NAND output gn crosses its half level 129 ps after LOG does and is below 0.13 V only after 270 ps. The gate g crosses its half level 331 ps after LOG, peaks at 1.63 V after about 500 ps, and falls as soon as gn rises again. The gate pulse is a triangle 0.29 ns wide at its half level, 26 % of the period. On the schematic the gate reaches VDRV 155 ps after LOG. Most of the extra rail current is the charge of the drawn switching nets. Two nets of about 7 fF in each of the 254 units, swung by 1.73 V at 0.9 GHz, take about 5.5 mA of the 6.35 mA.

## Still open

The drawn switching nets still carry two to three times their device load. The cell timing rows (equal gate delay across weights, conduction 35 to 40 %) are judged on the schematic only. In the scratch run the extracted gate pulse is 26 % of the period, below the conduction row, and its half-level delay after LOG is 331 ps in both the one-unit and the eight-unit cell. The rail current of the extracted array alone exceeds the 4.5 mA that the design gives all cell and driver logic. A shorter slice template, or a NAND and gate inverter sized for the drawn load within that current, is still needed. Until then the whole-circuit benches run on the schematic halves, and signoff/pending holds the extracted whole-circuit rows. The array_inl row has left that list, because it is met on the extraction at every corner.

## Whole circuit on the extracted array

dubhe_polar_core holds the sites and cells of both halves as one instance, xarray of dpa_array, beside the two carrier pre-drivers (xdriverp and xdrivern), the bias, the driver supply and the line buffers. signoff/dubhe_polar.toml names dpa_array as a cell whose netlist comes from three variables, so that one set of benches serves both forms of the array.

| Form | Netlist | Variables | Used by |
|---|---|---|---|
| schematic with estimated wiring | spice/dpa_array_wired.spice | the defaults | every whole-circuit bench in CI, and the transistor run of the model bench |
| extraction | build/array/dpa_array_merged.spice | `array_schematic=spice/dpa_array.spice`, `array_layout=build/layout/dpa_array.mag`, `array_extracted=build/array/dpa_array_merged.spice` | `make extracted-rows` |

spice/dpa_array_wired.spice holds the same sites and cells as spice/dpa_array.spice, with the same instance names, and adds the wire estimates that the core and the two dpa_half instances carried before: 40 fF on each decode line, 120 fF on GCLK, 35 fF on each enable wire, and four RC sections on each carrier line (5 ohm and 25 fF) and drain line (0.3 ohm and 20 fF). The drawn array carries those wires itself, so the extraction is used with none of them. spice/dpa_half.spice stays for the model bench's tables and the mismatch bench, which read it.

The CI figures do not move with the schematic form. On commit 85f7a79, `signoff sim signoff/dubhe_polar.toml pout --corner tt --at temp=27` gave 9.1437 dBm and 48.954 mW (9.14 dBm and 49.0 mW in the CI run of commit e6ec2dc) and `signoff sim signoff/dubhe_polar.toml pdcurrent --corner ff` gave 3.051 uA (3.05 uA in CI), and on commit 8bfe424 `signoff sim signoff/dubhe_polar.toml function --corner tt` gave 0 errors in 15 714 checked pulses and cycles (0 in CI), with the gates and carriers read under their new names.

signoff renames an inner net of the extracted array (xarray.xcellp0.g becomes xarray.xcellp0_g) only where its path begins with the array's instance. The pout, pdcurrent and function benches therefore set an ngspice variable to the path below the core (`set gate_p0 = xarray.xcellp0.g`) and read `v(xcore.$gate_p0)`. The function bench writes the 36 gates as gate_p0 to gate_nl0 and takes the carriers at the pre-driver outputs, v(xdut.xcore.logp) and v(xdut.xcore.logn), which exist in both forms. On the extraction, `signoff sim signoff/dubhe_polar.toml pdcurrent --corner tt` with the three variables of the table, on commit 579d670, read 0.788 uA and drains of 0.112 V on all four probed cells, so those probes reach the extracted nets. The gate probe of pout is read on the extraction in the record below.

### Running the extracted rows

```
make extracted-rows
```

The target runs, on the extraction at tt, the benches of the four rows that the specification judges on the extracted array: pout at 27 C, inl, ripple18 and ripple33. inl runs in one lane and the other three in turn in a second lane, so at most two ngspice processes run at a time. Each bench writes its own folder under build/extracted_rows, and build/extracted_rows/figures.txt receives every row of the four runs with its CPU time and the commit that the runs started on (marked with + if the tree held changes). signoff sim exits 1 for a row that misses its limit as well as for a failed run, so the target stops on a higher status, and scripts/extracted_rows.tcl fails when a run wrote no figure for its row or when its netlist holds the schematic array.

### First record on the extraction

`make extracted-rows` ran twice with the layout of commit 0d8643d and its extraction, first on commit 855dd12, whose recipe mistook a missed row for a failed run and stopped before the record, and then on commit 8bfe424, which wrote build/extracted_rows/figures.txt. Both runs gave the same figures to every printed digit. The schematic column is the CI run of commit e6ec2dc on the schematic array.

| Row | Limit | Extracted, tt | Schematic, tt (CI) |
|---|---|---|---|
| Output power at full code, 27 C (pout_full) | at least 8 dBm | -8.35 dBm | 9.14 dBm |
| DC power at full code (pdc_full) | at most 60 mW | 43.2 mW | 49.0 mW |
| Amplitude INL (inl) | at most 2 LSB | 132.5 LSB, worst at code 80, LSB 0.141 mV | 0.16 LSB |
| Spur from ripple on VDD18 (spur_vdd18) | at most -45 dBc | -41.9 dBc | -70.3 dBc |
| Spur from ripple on VDD33 (spur_vdd33) | at most -45 dBc | -39.5 dBc | -64.4 dBc |

The extracted figures follow from the weak cells that the array bench shows above. In the extracted pout run the gate of P cell 0 is above half its swing for 25.7 % of the period (37.1 % on the schematic array in the pout run of commit 85f7a79), and the switching nets draw 11.1 mA from VDRV (4.4 mA on the schematic), which pulls VDRV to 1.631 V against 1.719 V. The carrier at full code is therefore 17.5 dB below the schematic's, and the ripple rows read their sidebands against a carrier that is weaker in the same way. The absolute size of the sidebands was not compared between the two forms.

The INL run shows a second effect. Read from the run's waveform with inl::pairs of scripts/inl.tcl, the carrier at the load is already 68.6 mV at code 0 and only 105.3 mV at code 120, and it falls from 85.4 mV at code 56 to 63.7 mV at code 80 before it rises again. An output at code 0 that is this large, and a dip of this kind, fit a fixed carrier coupled to the drains at another phase than the cells' current. The extraction holds 9.3 fF from LOGP to OUTP (and from LOGN to OUTN) on their own, but where the rest of the coupling lies has not been traced. The best-fit line through the 23 codes has an LSB of 0.141 mV, against which the dip is 132 LSB.

### Tolerance check

The deck that signoff wrote for the extracted pout run of commit 8bfe424 was run once more in ngspice, in a copy of its folder with its netlist and .spiceinit, with reltol 1e-3 in place of the bench's 5e-3. The power figures hold, and the settling figures do not.

| Figure | reltol 5e-3 | reltol 1e-3 |
|---|---|---|
| pout_dbm | -8.348 | -8.323 |
| pdc_mw | 43.23 | 43.25 |
| vdrain_peak_v | 3.443 | 3.445 |
| duty_pct | 25.70 | 25.57 |
| vdrv_ma | 11.075 | 11.076 |
| settled_pct | 1.26 | 0.96 |
| settled_mrad | 3.76 | 2.95 |

VDRV moved by 0.45 mV between the first and last 20 ns of the window (1.6305 V and 1.6310 V) in both runs. The settled amplitude and phase move by a quarter between the two tolerances, so on the extraction they are not yet figures to judge. The run at reltol 1e-3 took 335 s of CPU, 4.22 s per simulated ns.

### Simulation time

The table gives the CPU time per simulated nanosecond of each run, from the `Total analysis time` of its log. The extracted runs are those of commits 855dd12 and 8bfe424. The only schematic run measured beside them is pout (`signoff sim signoff/dubhe_polar.toml pout --corner tt --at temp=27` on commit 85f7a79), and the other schematic figures are the CI averages over the three corners of commit e6ec2dc, taken with all 8 cores loaded.

| Bench | Simulated ns | Extracted, tt, CPU s per ns | Schematic, CPU s per ns |
|---|---|---|---|
| pout | 79.45 | 4.54 and 4.79 | 3.84 at tt (5.4 in CI) |
| inl | 363 | 3.87 and 3.04 | 4.6 in CI |
| ripple18 | 155 | 3.31 and 2.53 | 2.35 in CI |
| ripple33 | 155 | 3.55 and 2.03 | 2.54 in CI |

The four extracted runs took 2189 s of CPU in the second record and 2830 s in the first, and the second record ended 21 minutes after it started. The extracted pout run cost 1.2 to 1.25 times the schematic run at tt under a similar load. The same bench cost up to 1.75 times as much in one record as in the other, because other simulations shared the cores, so for inl and the ripple benches the extracted cost cannot be told apart from the schematic's. The extracted cells switch little, so these runs do not show what a working extraction will cost.
