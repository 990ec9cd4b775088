# Array layout

dpa_array is drawn in Magic by one Tcl script, layout/dpa_array.tcl, from the kit's device generators. `make layout` runs it in batch and writes every cell to build/layout, with dpa_array.mag on top. signoff/dpa_array.toml names that file as the layout, so `signoff run signoff/dpa_array.toml` checks it against build/array/dpa_array.spice and simulates the extracted netlist in the array bench. Nothing that Magic writes is committed.

![The array](../dpa_array.png)

## Floorplan

The array has 18 rows. Each row holds one cell of the P half on the left, mirrored so that its flip-flop faces the middle, and the cell of the same weight of the N half on the right. The two halves therefore see the same gradients. The sites stand in a column between the halves, two side by side for every two rows: the left site of a pair serves the lower row and the right one the upper row. The 15 decode lines run beside the sites on the N side. The buses of each half run along its outer edge, from the inside out: LOG, VCAS, VDRV, VSS and OUT.

The rows hold, from the bottom up:

| Rows | Cells |
|---|---|
| 0, 1 | L0, L2 |
| 2 to 8 | thermometer cells 13, 11, 9, 7, 5, 3, 1 |
| 9 to 16 | thermometer cells 0, 2, 4, 6, 8, 10, 12, 14 |
| 17 | L1 |

Thermometer cells turn on in the order 0, 1, 2 and so on, so the cells that are on at any code stand in pairs about row 9, with at most one cell left without its partner. A linear gradient along the column therefore adds at most the offset of that one cell, where cells placed in order would add the offsets of up to seven. Every thermometer cell spans the same columns of its half, so a gradient along the rows moves all of them alike. The units of one cell stand in its row as one group, with the copies of each device side by side. The decode itself is unchanged: cell k still takes ROWF[k/4], ROWS[k/4] and COLN[k mod 4] through its site.

The floorplan is 350 by 356 um, 0.125 mm2, against the 0.05 mm2 of the plan. The unit groups take 0.073 mm2 of it. A group keeps the 19.43 um height of the flip-flop. In a group of eight a unit takes 14.7 um of its width, of which 11 um are the ten device columns and 3.7 um the cascode with its own guard ring, so a smaller area needs the cascodes in one ring or under the nfet row.

## Leaf cells

| Cell | Devices | Size |
|---|---|---|
| dpa_site | the 28 of the site schematic | 21.26 by 23.39 um |
| dpa_cell_flop | the 24 devices of dpa_cell with m = 1 | 14.34 by 19.43 um |
| dpa_cell_units8 | eight of each of the 19 devices of dpa_cell with m = units | 117.80 by 19.43 um |
| dpa_cell_units4 | four of each | 59.08 by 19.43 um |
| dpa_cell_units2 | two of each | 29.72 by 19.43 um |
| dpa_cell_units1 | one of each | 15.04 by 19.43 um |
| dpa_cellK | dpa_cell_flop and dpa_cell_unitsK beside it, for K = 8, 4, 2, 1 | |

Every device is one generator cell with one finger and the size of its schematic device. The pfets stand in one row over an nfet row, and the K nfet_g5v0d10v5 cascodes close the nfet row of a group, each with its own guard ring. The other devices have no guard ring: a p+ strip below the nfets and an n+ strip above the pfets tie the bodies, through an mcon wherever a source on VSS or on the pfet rail crosses the strip.

Each cell has three channels of m2 tracks: under the nfets for their drains and sources, between the rows for the gates, and above the pfets for their drains and sources. m1 stubs drop from the devices to the tracks, facing pads of one net in neighbouring devices are joined by an m1 bar, and a net that needs more than one channel is joined by an m3 jumper over the devices. The carrier, rail, ground, cascode and drain tracks and the enable from the flip-flop (enp) run through a whole row of cells at the same heights in the flip-flop and in the unit group. The group has its own slots for every other net, and every other net stays inside it.

### Unit group

The K units of a cell must be parallel devices, which is the form of m = units in the schematic. The group draws them as the K copies of each device of the unit, side by side, in the order of the chain: the two enable inverters, the gating NAND (XMP15 with XMN15 on en, then XMP14 with XMN14 on LOG), the gate inverter, the current sources (XMN16), the dummy loads (XMN17), the dummy chain mirrored, and the K cascodes (XMN18) last. Every other copy is drawn with its source and drain swapped, so the facing pads of two copies carry one net and share an m1 bar. In a group of an even count the dummy NAND starts with a swapped copy. The outer pads of the dummy inverters are then gd on both sides, and a dn pad of the first NAND copy would otherwise need the same gap for its own strap.

The outputs of both NANDs and both inverters (gn, g, dn and gd) switch in every carrier period, so they are drawn on the shortest path. Their pfet and nfet drains never use the top or bottom channel. Facing drains of one output meet in one m1 strap across the middle channel, in the middle of the gap and clear of the gate contacts, so a pair of copies needs one strap. Where the gate of the next column carries the same net, the strap stops at the height of the gate contacts and turns to that gate in m1. The gates of the dummy loads reach the nearest gd strap by one m1 jog below enp. None of the four nets has an m3 jumper, and each line ends at its last via.

| Net | Line that joins the straps and gates |
|---|---|
| g | a 0.14 um m2 line in the middle channel next to LOG, with which it switches, from the gate inverters to the current sources |
| dn, gn | 0.14 um m2 lines in the middle channel between g and VCAS, about 0.6 um apart, over their own NAND and inverter |
| gd | a 0.14 um m2 line in the bottom channel, over the dummy inverters |
| en, enb | one m2 track in each channel that they use, joined by an m3 jumper |
| gx, dx, d | their one track in the bottom m2 channel |

gn and g switch in every period while the unit is on, dn and gd while it is off. The gn and dn lines stand at different heights over different columns, so the two chains never run side by side. The local en track of the middle channel stands below enp to leave room for the three lines.

The script stops with an error if a net has no track in a channel that it needs, if two nets share a track, if the gate stubs of a column would cross, if two nets strap through one gap, or if a jumper finds no room. The P and N gate of every column carry the same net, so one m1 stub serves both.

Two drawing rules of the straps were found by Magic's DRC when the straps were first drawn. A strap that joined only the outer edge of an nfet drain pad left a 0.09 um sliver of m1 above the pad (met1.1), and one that ran past the pad top came 0.11 um from the gate contact (met1.2). The script therefore covers the pad from its centre to the strap up to the pad top exactly, and covers a pfet pad down to its lower edge. A via1 on a 0.14 um line failed the one-direction enclosure of m2 (met2.5), so every via on a narrow line gets an m2 pad 0.33 by 0.26 um.

## Wiring of the array

| Layer | Use |
|---|---|
| li | tap strips |
| m1 | stubs and bars inside the cells |
| m2 | tracks, and the extensions of the row tracks to the buses |
| m3 | jumpers, access lines of the sites and flip-flops, decode lines, the shared site inputs and the vertical buses |
| m4 | the horizontal wires of the array: decode to site, site output to both cells, the strap that joins the grounds, and a second layer over each drain bus |

OUTP and OUTN are buses of 5 um on m3 and m4, joined by via3 every 2 um, and each row reaches its bus on a 1 um m2 track. GCLK, PD and VDD18 run as m3 lines through both columns of sites and are joined above the rows on m4. The L sites take their LSB line as ROWF and have ROWS and COLN tied to VSS inside the site column.

## Ports

| Port | Metal | Place |
|---|---|---|
| ROWF0 to ROWF3, ROWS0 to ROWS3, COLN0 to COLN3, LSB0 to LSB2 | m3 | top end of the decode lines |
| GCLK, PD, VDD18 | m3 | top end of the lines through the left column of sites |
| LOGP, VCASP, VDRVP, LOGN, VCASN, VDRVN | m3 | top end of the buses |
| OUTP, OUTN | m4 | top end of the drain buses |
| VSS | m4 | ground strap under the rows |

## Sign-off

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS | match, 2052 devices, 27 ports and 1107 nets |
| Area | 124 724 um2 |
| Wiring capacitance | 15.15 pF |
| Devices in the extracted netlist | 6194, or 2050 with parallel units merged |

These come from `signoff run -j 1 signoff/dpa_array.toml --only drc,lvs,pex` on the layout of commit 3e94841, after `make extracted`. Antenna and density rules are not run by that check. The capacitance of each net of a unit, and the array bench on the extraction, are in the note on the extracted array.

The extracted netlist holds every unit as its own device: 6194 devices against 2052 instances in the schematic, where the units of a cell are one instance with m. scripts/merge_units.tcl writes the same netlist with each set of equal parallel devices as one device with m, which gives 2050 devices and keeps every capacitor. Only devices that agree in model, gate, body, size and the areas on each of their nets are merged, so the merged netlist simulates exactly the same circuit.

## Planted fault

tests/faults/layout_lsb_drain_open.patch leaves the drain track of the one-unit N cell off the OUTN bus. `signoff run -j 1 signoff/dpa_array.toml --only faults` on commit 3e94841 reports it caught by lvs, with one nfet_g5v0d10v5 source or drain missing from OUTN (1108 nets in the layout against 1107).

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | draws the array into build/layout |
| `signoff extract signoff/dpa_array.toml` | matches the layout and writes build/extracted/dpa_array.spice and .gds in about 40 s |
| `signoff run signoff/dpa_array.toml --only drc,lvs,pex` | DRC in KLayout and Magic, LVS and extraction, in about a minute |
| `make layout-picture` | writes doc/dpa_array.png and doc/dpa_array_row.png with layout/plot_layout.py |

Run `make extracted` before the pex check. The check reads the merged netlist that `make extracted` writes, so after a change of the layout an older netlist gives the wiring of the old layout: the first check of commit 3e94841 reported the 20.36 pF of 1e90fe2.

You can check a leaf alone by giving signoff a configuration whose cell is dpa_site, or dpa_cell8 with a schematic that wraps dpa_cell with units=8. Every leaf carries labels for that, which the array ignores because signoff reads labels of the top cell only.
