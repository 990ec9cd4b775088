# The extracted array switches no cell gate

signoff/dpa_array.toml signs the drawn array off on its own extraction with the parallel units merged. `make extracted` runs `signoff extract` on the configuration and then scripts/merge_units.tcl, which merges each set of equal parallel units into one device with m: 2050 devices, 13 502 capacitors and 29.9 pF of wiring, against 6194 devices before the merge. signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. The unmerged extraction was not simulated: a 42 ns run of it was stopped after 24 minutes, at least six times as long as the merged run.

## What fails

On the merged extraction the array bench (`signoff sim signoff/dpa_array.toml array --corner tt`) gave no output at any code, and its script stopped with "the amplitude does not rise with the code". The run took 1193 CPU seconds against 662 s on the schematic (`--schematic`, 0.37 LSB), in a copy of the project with the array and the configuration of commit 35b6caa. A whole-circuit pout run at tt with the extracted array in place of the two halves read -40.1 dBm, with the drains at VDD33 and the gate of P cell 0 between -0.08 and 0.05 V.

Shorter runs of the array deck in ngspice (42 ns with code 1, and 16 ns with LSB0 held high) show where the chain stops. The site retimes LSB0 and the enable reaches the one-unit cell's flip-flop, whose output rises to VDRV. While LOG is high (0.42 ns a period at a conduction of 0.375), the gating NAND output then falls only from 1.7 V to about 0.3 V, and only at the end of the pulse. The gate inverter behind it never sees a low input for long, so the current-source gate rises to 0.34 V at most, and the cell draws no current. On the schematic the same deck pulls the NAND output below 0.1 V 80 ps after LOG crosses its half level, and the gate reaches VDRV 155 ps after it.

## Cause

The load is the drawn wiring. Every internal net of a unit slice carries about 18 to 19 fF in the extraction (gate 18.2 fF, NAND output 19.2 fF and enable 19.0 fF in the one-unit cell, and 145 fF on the gate across the eight units of P cell 0), most of it coupling to the neighbouring m2 tracks, because each net runs the full length of its cell's channel. The NAND pulls its output down through two nfet_01v8 of 0.42 um in series, and the gate inverter drives the gate through 0.42 um devices, sized for the device capacitance alone. At about 100 uA through the stack, 19 fF takes about 0.3 ns to swing 1.7 V, as long as the carrier pulse.

## Fix, not done yet

The fix belongs to the cell and its slice: shorter or wider-spaced tracks for the gate nets, or a NAND and gate inverter sized for the drawn load. Either must keep the equal gate-drive delay across weights and the conduction of 35 to 40 %, which the cell timing rows hold at every corner. Until then the array's own row and the extracted runs of the whole-circuit rows stay in signoff/pending, and the whole-circuit benches run on the schematic halves.
