# The extracted array

signoff/dpa_array.toml signs the drawn array off on its own extraction with the parallel units merged. `make extracted` runs `signoff extract` on the configuration and then scripts/merge_units.tcl, which merges each set of equal parallel units into one device with m: 2050 devices against 6194 before the merge. signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. The unmerged extraction was not simulated: a 42 ns run of it was stopped after 24 minutes, at least six times as long as the merged run.

## Wiring of a unit

Up to commit 534ffa0 every internal net of a unit slice (enb, en, gn, gx, g, dn, dx, gd, d) ran on an m2 track at minimum pitch through each channel that it used, over the whole length of its cell. Each of them carried 17 to 20 fF per unit, ten to twenty times its device load, and no cell gate switched on the extraction. Commit 0f6a4f6 kept each net local and joined the units on one line per net, gn, g, dn and gd on m4 lines over the slice. Each of the four still ran from the bottom channel to the top channel on an m3 jumper 12 um long, and each m4 line crossed the whole 15 um slice over the tracks below it.

Commit 1e90fe2 draws the four switching nets without jumpers, as the array layout note describes. The pfet and nfet drains of each NAND and inverter output meet in one m1 strap across the middle channel, gn and dn turn to the gate of their inverter in m1, and the units join on 0.14 um m2 lines: g in the middle channel next to LOG, dn and gn between g and VCAS, and gd in the bottom channel. The schematic and the device sizes are unchanged.

The table gives the wiring capacitance of each net, summed over the capacitors of build/array/dpa_array_merged.spice that `make extracted` writes for each commit. The one-unit cell is N cell L0 and the eight-unit cell is P cell 0. The device load of gn and g is about 2 to 3 fF per unit.

| Net | One unit, 0f6a4f6 | One unit, 1e90fe2 | Eight units, 0f6a4f6 | Eight units, 1e90fe2 | Per unit of eight, 1e90fe2 |
|---|---|---|---|---|---|
| gn | 7.6 fF | 5.1 fF | 61 fF | 40.5 fF | 5.1 fF |
| g | 6.2 fF | 4.6 fF | 49 fF | 36.8 fF | 4.6 fF |
| dn | 7.0 fF | 5.0 fF | 55 fF | 40.3 fF | 5.0 fF |
| gd | 6.2 fF | 3.9 fF | 49 fF | 31.2 fF | 3.9 fF |
| en | 9.7 fF | 8.3 fF | 77 fF | 65.9 fF | 8.2 fF |
| enb | 13.6 fF | 13.7 fF | 107 fF | 109.0 fF | 13.6 fF |

LOGP, the carrier line of the P half with its 127 units, 18 flip-flops and bus, holds 975 fF against 896 fF at 0f6a4f6 (LOGN 976 fF), because the g line now runs beside LOG. The whole array holds 20.36 pF of wiring, against 21.66 pF at 0f6a4f6.

At 1e90fe2 the four nets stayed above the 3 fF per unit that the slice was aimed at. In the one-unit cell the largest shares were these:

| Net | Largest shares |
|---|---|
| gn | VCAS 0.97 fF, dn 0.93 fF, ground 0.71 fF, VDRV 0.64 fF, LOG 0.57 fF, g 0.56 fF |
| g | LOG 1.53 fF, dn 0.92 fF, ground 0.64 fF, gn 0.56 fF |
| dn | gn 0.93 fF, g 0.92 fF, ground 0.79 fF, VDRV 0.60 fF, gd 0.53 fF, LOG 0.44 fF |
| gd | ground 1.73 fF, d 0.56 fF, dn 0.53 fF |

Most of this was the join line itself. Each line crossed the 15.04 um width of the slice, and Magic's rules give such a line about 1.1 fF of fringe to the substrate and about 0.9 fF to each line 0.6 um beside it, even when that line is quiet. The g line is placed beside LOG on purpose: the two switch in the same direction while the unit is on, so that share draws little charge from VDRV.

The slice reached this form in five steps, each measured on the one-unit cell of the array extraction. Only the last was committed.

| Step | gn | g | dn | gd |
|---|---|---|---|---|
| straps to the middle channel, four m2 lines across it at 0.43 um pitch | 6.2 fF | 5.1 fF | 6.4 fF | 5.1 fF |
| g and gd joined on two lines in the bottom channel instead | 5.5 fF | 4.9 fF | 5.6 fF | 4.5 fF |
| straps in the middle of their gap, the gate of XMN16 and XMN17 joined by m1 jogs | 5.3 fF | 4.1 fF | 5.1 fF | 4.4 fF |
| gn and dn turned to their inverter gate at the gate contacts | 5.0 fF | 4.1 fF | 4.8 fF | 4.4 fF |
| g beside LOG, the local en track below enp, gd alone in the bottom channel (commit 1e90fe2) | 5.1 fF | 4.6 fF | 5.0 fF | 3.9 fF |

The last step raises the sum of the four nets from 18.3 fF to 18.6 fF. It was kept because 1.5 fF of g now lies on LOG, which moves with g, and gn loses 0.7 fF of its share on LOG, which moves against gn, so VDRV should supply less charge in each period. Only the last step was simulated, so that gain is reasoned, not measured.

### Unit groups

Commit 3e94841 stops drawing a cell as K repeated slices. The K units of a cell form one group in which the K copies of each device stand side by side in the order of the chain, as the array layout note describes. Each switching net then runs only from its drivers to its loads over the columns of two or three devices, and no line crosses the group to reach the next unit. The straps, the m1 turns to the next gate and the heights of the lines are those of 1e90fe2, and the schematic and device sizes are unchanged. gx, dx, d, en and enb no longer run through the whole cell either.

The table gives the same sums for 3e94841.

| Net | One unit | Eight units | Per unit of eight |
|---|---|---|---|
| gn | 2.99 fF | 21.79 fF | 2.72 fF |
| g | 1.93 fF | 12.61 fF | 1.58 fF |
| dn | 3.01 fF | 21.40 fF | 2.68 fF |
| gd | 2.06 fF | 12.70 fF | 1.59 fF |
| en | 5.41 fF | 20.49 fF | 2.56 fF |
| enb | 10.86 fF | 58.75 fF | 7.34 fF |

LOGP holds 825 fF and LOGN 826 fF, and the whole array 15.15 pF of wiring. The gn and g nets of all 254 units hold 1.10 pF, and dn and gd 1.09 pF.

g and gd fall below 2 fF per unit in the group of eight, but gn and dn stay at 2.7 fF, and the one-unit cell keeps about 2 to 3 fF on each net. In P cell 0 the largest shares of gn are LOG 5.1 fF, g 4.3 fF, ground 3.8 fF, VDRV 3.3 fF and VCAS 2.1 fF, and those of dn are LOG 5.5 fF, ground 3.8 fF, gd 3.8 fF and VDRV 3.3 fF. The one-unit cell carries about as much as each unit of the cell of eight, so these shares come from the part of each net that every unit needs, not from joining the units. A pair of NAND copies joins its nfet and pfet drains with one m1 strap of about 6.5 um across the middle channel, which runs 0.3 um beside the LOG gate stubs of both copies, and every inverter that gn or dn drives has a gate stub of about 5 um across the same channel beside the straps of its output. The channel is 5.9 um high because it holds the nine track slots of the flip-flop, whose template the group shares so that the row tracks line up. A lower figure for gn and dn therefore needs a lower middle channel in the flip-flop and the group alike, or the NAND drawn as one folded cell. Neither was drawn.

## Array bench on the extraction

`signoff sim signoff/dpa_array.toml array --corner tt` gave an output at every code, with the layout of each commit extracted by `make extracted` and the bench of commit 3fdbac6. The ss and ff figures come from the same command with `--corner ss` and `--corner ff`, and the schematic figures from `--schematic`.

| Figure | Corner | 0f6a4f6 | 1e90fe2 | 3e94841 | Schematic |
|---|---|---|---|---|---|
| array_inl | tt | 0.4409 LSB, worst at code 0 | 0.2275 LSB, worst at code 32 | 0.1169 LSB, worst at code 0 | 0.3656 LSB, worst at code 120 |
| array_inl | ss | 1.915 LSB, worst at code 0 | 0.9314 LSB, worst at code 120 | 0.2914 LSB, worst at code 16 | |
| array_inl | ff | 0.0643 LSB, worst at code 32 | 0.0373 LSB, worst at code 7 | 0.1144 LSB, worst at code 0 | |
| LSB amplitude (lsb_mv) | tt | 2.972 mV | 3.486 mV | 5.665 mV | 6.884 mV |
| LSB amplitude (lsb_mv) | ss | 1.039 mV | 1.904 mV | 4.960 mV | |
| LSB amplitude (lsb_mv) | ff | 4.490 mV | 4.803 mV | 6.526 mV | |
| VDRV current at code 120 (vdrv_ma) | tt | 8.223 mA | 7.060 mA | 4.784 mA | 1.869 mA |
| VDRV current at code 120 (vdrv_ma) | ss | 7.447 mA | 6.811 mA | 4.815 mA | |
| VDRV current at code 120 (vdrv_ma) | ff | 8.584 mA | 7.169 mA | 4.795 mA | |

The bench prints vdrv_ma, the average current of the rail source over six carrier periods of code 120, the last code of the bench. To check the tolerances, the deck that signoff wrote for the tt run of 1e90fe2 was run again in ngspice with reltol 1e-3 in place of the bench's 2e-3 and read with `tclsh scripts/array_inl.tcl`. It gave 0.2280 LSB, 3.486 mV and 7.060 mA, against 0.2275 LSB, 3.486 mV and 7.060 mA. On 3e94841 it gave 0.1172 LSB, 5.665 mV and 4.783 mA, against 0.1169 LSB, 5.665 mV and 4.784 mA. The same check on 0f6a4f6 gave 0.4412 LSB, 2.973 mV and 8.223 mA at tt and 1.9156 LSB, 1.0389 mV and 7.447 mA at ss.

At 1e90fe2 the array_inl row was met at every corner, at ss by 1.07 LSB where 0f6a4f6 met it by 0.09 LSB. The LSB amplitude at tt was 51 % of the schematic's, and the rail current 3.8 times as high. A 16 ns ngspice run of the tt deck that signoff wrote, with LSB0, ROWS0 and COLN0 held high so that the one-unit cells and thermometer cell 0 are on, shows the gate pulse. That run is a scratch run, not a bench of the project. In P cell 0 at 1e90fe2 the NAND output gn crossed its half level 112 ps after LOG did (129 ps at 0f6a4f6). The gate g crossed its half level 264 ps after LOG (331 ps), peaked at 1.64 V about 510 ps after LOG, and fell as soon as gn rose again. The gate pulse was 0.32 ns wide at its half level, 29 % of the period (0.29 ns and 26 %). The gate of the one-unit P cell L0 had the same delay and width within 1 ps. On the schematic the gate reaches VDRV 155 ps after LOG.

At 3e94841 the array_inl row is met at every corner, at ss by 1.71 LSB. At ff it rises from 0.037 LSB to 0.114 LSB, worst at code 0, which is still 1.89 LSB inside the row. The cause of that rise was not looked into. The LSB amplitude at tt is 82 % of the schematic's, and the rail current 2.6 times as high. The same scratch run on the deck of the tt run of 3e94841 shows a gate pulse with a flat top. In P cell 0 gn crosses its half level 89 ps after LOG, and g crosses it 181 ps after LOG, stays within 60 mV of the rail from about 290 ps to 450 ps after LOG, and falls when gn rises again. The pulse is 0.36 ns wide at its half level, 32.8 % of the period. Just before it falls, g is kicked to 1.85 V, 0.12 V above the rail, by the rising gn through the gate-drain capacitance of the inverter. P cell L0 gives 92 ps, 190 ps and 32.5 %.

The drawn charge of gn and g, about 9.7 fF per unit in 254 units at 1e90fe2, swung by 1.73 V at 0.9 GHz, came to about 3.8 mA, against 5.5 mA at 0f6a4f6, and the measured rail current fell by 1.16 mA. At 3e94841 the 1.10 pF of gn and g in all units comes to about 1.7 mA, 2.1 mA less than at 1e90fe2, and the measured rail current fell by 2.28 mA.

## Still open

In a cell of eight, gn and dn still carry 2.7 fF of drawn wiring per unit, against the 2 fF that the unit groups were aimed at, and every net of the one-unit cell stays near its device load. The rail current of the extracted array alone, 4.78 mA at tt, still exceeds the 4.5 mA that the design gives all cell and driver logic, and the LSB amplitude is 82 % of the schematic's. The cell timing rows (equal gate delay across weights, conduction 35 to 40 %) are judged on the schematic only. In the scratch run the extracted gate pulse is 32.8 % of the period, below the conduction row. A lower middle channel or a NAND drawn as one folded cell, or a NAND and gate inverter sized for the drawn load within the rail budget, is still needed. Until then the whole-circuit benches of CI run on the schematic array with estimated wiring, and signoff/pending holds the extracted whole-circuit rows with the figures of the record on the unit groups below. The array_inl row stays off that list, because it is met on the extraction at every corner with bench sources on the carrier lines.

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

### Record on the unit groups

`make extracted-rows` ran again on commit 095bca8, with the cells drawn as unit groups (commit 3e94841) and their extraction. build/extracted_rows/figures.txt gave the figures below. The schematic column is the CI run of commit e6ec2dc.

| Row | Limit | Extracted, tt | Schematic, tt (CI) |
|---|---|---|---|
| Output power at full code, 27 C (pout_full) | at least 8 dBm | 6.24 dBm, not met | 9.14 dBm |
| DC power at full code (pdc_full) | at most 60 mW | 55.9 mW | 49.0 mW |
| Drain peak (drain_peak) | at most 5.5 V | 4.08 V | 4.66 V |
| Drain efficiency (stretch) | at least 30 % | 17.1 % | 25.1 % |
| Amplitude INL (inl) | at most 2 LSB | 0.61 LSB, worst at code 120, LSB 5.06 mV | 0.16 LSB |
| Spur from ripple on VDD18 (spur_vdd18) | at most -45 dBc | -55.8 dBc | -70.3 dBc |
| Spur from ripple on VDD33 (spur_vdd33) | at most -45 dBc | -51.6 dBc | -64.4 dBc |

The linearity and both spur rows are met on the extraction at tt, and the output power is not. In the extracted pout run the rail draws 8.96 mA against 4.44 mA on the schematic, and VDRV sits at 1.656 V through the window, against 1.719 V on the schematic and 1.718 V in the extracted operating point before the carrier starts. The gate of P cell 0 conducts for 31.9 % of the period against 37.1 %. Both lower the current of every cell, so the carrier at full code is 2.9 dB below the schematic's. The array bench above accounts for 2.9 mA of the extra rail current, the charge of the drawn switching nets. Most of the rest fits the carrier lines: each holds 825 fF of drawn wiring where the schematic estimates 100 fF, and two such lines swung by 1.73 V at 0.9 GHz take about 2.3 mA. The code-0 output of the earlier record is gone: the INL run fits a line with an LSB of 5.06 mV, against 6.79 mV on the schematic array.

The settling figures of this pout run (0.10 % and 1.62 mrad) were not checked with reltol tightened. Each run took 3.1 to 3.7 CPU s per simulated ns with at most three other runs on the machine, about 1.0 to 1.5 times the schematic's figures of CI.

A working extraction therefore needs more than the drawn cells. The driver rail must carry about twice the current that the design gives it, and the loop must hold VDRV under that load. The extracted run already takes 55.9 mW at tt with its output stage current at 7.47 mA, and the 9.92 mA of the schematic would add about 8 mW more, beyond the 60 mW of pdc_full. The power budget of the design has to be set again with the drawn wiring before the output power row can be met on the extraction.

### Whole circuit at ss

At ss the whole circuit on the extraction fails. With the macro's own pre-drivers, bias and driver supply, the package and the balun, and the linearity codes on the decode lines, the carrier line LOGP does not swing to its rail, the current-source drain of a thermometer cell that is off at code 0 switches in every carrier period at every code, and the output barely moves from code 0 to code 127. The cells therefore do not take their enables from the code. The same case meets the INL row at tt and ff. How a carrier that falls short of its rail loses the enable in the cells was not traced.

The project's benches missed it. The array bench of signoff/dpa_array.toml drives the carrier lines from bench sources, not from dpa_driver, so array_inl is met at every corner, and `make extracted-rows` runs the whole circuit on the extraction at tt only. The run at ss is not a target of the project, and its figures are not given here.

Fix: not made. The pre-drivers have to swing the drawn carrier lines to their rail at ss, which belongs with the power budget above. signoff/pending lists it under extracted_rows.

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
