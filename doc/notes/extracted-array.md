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
