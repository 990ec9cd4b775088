# Gate drive of equal delay for every weight

## Design

Every unit of a cell has its own gate drive: a NAND of LOG and the enable, and an inverter from VDRV onto its CS gate. A second NAND and inverter per unit, fed with the inverted enable, drive the dummy gate. Both are instances with m = units, so a cell of k units holds k identical copies of the drive and the delay from LOG to the CS gate does not depend on k. The enable reaches each unit through its own pair of inverters (also m = units), driven by one pre-driver per cell. The flip-flop is one per cell.

The cell has 43 device instances where the first had 33, about 360 more in the whole circuit, which the CPU time of the whole-circuit benches will show.

| Device | Size per unit | Reason |
|---|---|---|
| NAND pfet on LOG | 0.84/0.15 um | the falling gate edge keeps pace with the rising one at every corner |
| NAND pfet on the enable | 0.42/0.15 um | switches only with the enable |
| NAND nfets | 0.42/0.15 um each | minimum, LOG at the output end of the stack |
| inverter onto the CS gate | 0.42/0.42 um | minimum, pulls the gate to VDRV |
| enable inverters | 0.84/0.42 um | LOG couples into each unit alike |

## Failures met on the way

The first cell drove its CS gate through one NAND per cell and an inverter with m = units. An 8-unit NAND drove eight times the load of a 1-unit one, and the function bench at tt placed the gate pulse 97 to 104 ps after LOG for 8 units against 47 ps for 1 unit, with the 1-unit pulse 32 ps shorter.

A gate steered straight from LOG through a transmission gate per unit gave equal delays and drew the least current, but at ss and -40 C the transmission gate barely conducts near mid-rail (the two thresholds add up to more than VDRV). The CS gate then reached its top level about 100 ps late, and the fundamental current of an 8-unit cell at ss fell 1.8 dB below that of a local inverter, 1.4 dB more than its narrower conduction explains (scratch deck with the pre-driver and a loaded line, not kept). Low-threshold transmission gates recovered less than 0.1 dB of that.

With one inverter pair per cell for the enable, LOG coupled into it through all the units, eight times more in an 8-unit cell than in a 1-unit one (0.14 V against 0.02 V on each LOG edge at tt). The gate pulse then grew with the weight, from 408.1 ps at 1 unit to 417.9 ps at 8 units (cell timing bench at tt). One inverter pair per unit removed it.

With a 0.84 um inverter pfet and minimum NANDs, the gate pulse was wider than LOG by 26 ps at tt and 54 ps at ss, and the conduction read 39.3 % at tt and 41.3 % at ss. The wider NAND pfet on LOG and the minimum inverter balance the two edges.

## Results

The cell timing bench places cells of 8, 4, 2 and 1 units on the last section of a loaded carrier line, each with its own site, and compares their gate pulses with LOG at that section:

| Corner | tt | ss | ff |
|---|---|---|---|
| Spread of the pulse centre across weights | 0.00001 ps | 0.0002 ps | 0.00005 ps |
| Spread of the pulse width across weights | 0.0001 ps | 0.0008 ps | 0.0001 ps |
| Pulse centre after LOG, 8 units | 100.0 ps | 131.3 ps | 77.8 ps |
| Gate conduction | 37.5 % | 36.9 % | 37.2 % |

These come from `signoff sim signoff/dubhe_polar.toml cell_timing --corner tt,ss -j 2` and `signoff sim tests/crossed/crossed.toml cell_timing --corner ff,ss_hot -j 2` on commit 7f7a979. The spreads are zero to within the simulator, because every slice is the same circuit on the same node. The wiring of the drawn array will add to them.

A disabled cell loads LOG and VDRV as an enabled one does. With the 15 swept units on, LOG at their section crosses 0.5 to 0.7 ps earlier and the rail draws 8 to 14 uA more, against 2.1 to 2.3 mA for the half (same runs, figures load_shift_ps and rail_step_ua).

## Conduction across corners

The cells narrow the gate pulse against LOG at their section, and by an amount that moves with process and temperature: 1.5 points at ff and -40 C, 4 points at ss and 85 C. Those are the two ends of the unit current, so the narrowing adds to the spread of the fundamental current instead of cancelling it. With R2 set to centre it, the conduction reads 35.8 % at ss and 85 C and 39.1 % at ff and -40 C (crossed corners, `signoff sim tests/crossed/crossed.toml cell_timing --corner ff_cold,ff_hot_low -j 2` and the runs above, commit 7f7a979). The rows hold, but the spread is about three points, where the budget for the spread of the fundamental current counts on one.

A gate drive with an inverter pfet of 0.84 um narrowed the spread to about 2.4 points in a scratch deck with the pre-driver and a loaded line, but it drew 0.15 mA more per half, which puts both halves above the 4.5 mA of the VDRV budget. Other sizings of the NAND and inverter traded the process dependence against the temperature dependence, and none removed both (in a scratch deck of one cell behind a fixed LOG ramp, the narrowing still moved by 18 to 32 ps over the five corners). Holding the conduction to one point needs a loop that sets it from the gate pulses themselves, or a faster carrier line, and both cost rail current.

