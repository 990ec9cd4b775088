# Output power at the slow corner

The row pout_full asks for 8 dBm at full code at every corner and temperature, and the drain row limits the cascode drain to 5.5 V peak at ff with VDD33 at 3.6 V. The output stage is a switched current source, so the drain swing is the cell current times the balun's differential load rdiff, and the output power grows as the square of the current times rdiff. The balun ratio is bound at ff and -40 C, where the unit current is highest, and the power is lowest at ss and -40 C. With a spread s of the full-scale current between those two points, the most that the slow corner can give at the drain limit is

    P_ss = (V_peak,ff - VDD33,ff)^2 / (2 rdiff s^2) (differential, with the balun's loss)

so the spread, and not the ratio, decides the row once the drain limit is reached.

## Measured figures

| Attempt | Circuit and bench | rdiff | ss | tt | ff, -40 C | Drain peak, ff, -40 C | DC power, tt |
|---|---|---|---|---|---|---|---|
| 1 | first circuit, conduction 42 to 45 %, 7 mA of driver current | 400 ohm | 7.1 dBm at 85 C | 10.1 dBm at 27 C | 12.5 dBm | 5.50 V | 65.0 mW |
| 2 | conduction 35 to 40 %, three-unit replica, bench without the rail preload | 400 ohm | 5.79 / 6.40 / 6.63 dBm at -40 / 27 / 85 C | 8.07 / 8.33 / 8.32 dBm | 10.22 dBm | 5.17 V | 45.1 mW |
| 3 | as 2, balun raised toward the drain limit | 440 ohm | 6.10 dBm at -40 C | | 10.52 dBm | 5.31 V | |
| 4 | as 2, bench with the rail preload | 400 ohm | 7.27 dBm at -40 C | 9.00 dBm at -40 C | 10.73 dBm | 5.25 V | |

Attempt 1 is the first circuit with device bypass off, as recorded in the second table of the design review (finding 10). It missed at ss, and its DC power at tt was over the 60 mW limit.

Attempt 2 is the reworked circuit, which meets the power window and the drain limit. Its figures came from `signoff sim signoff/dubhe_polar.toml pout --corner tt,ss --at temp=-40,27,85` on commit e54e713, and the ff figure from the same bench at ff and -40 C. The constant-code benches of that commit left VDRV 68 mV under the supply loop's level (the note on the settled start gives the cause), so every unit carried less current than it does once the loop has settled, more so at ss.

Attempt 3 raised rdiff from 400 to 440 ohm in a copy of the same commit and gained 0.31 dB at ss. The drain at ff then stands at 5.31 V, which the +3 sigma full-scale gain of the mismatch run (3 times 3.8 %) takes to 5.50 V, so it was not kept.

Attempt 4 is the same circuit and balun as attempt 2 with the rail preload in the bench (`signoff sim signoff/dubhe_polar.toml pout --corner ss,ff --at temp=-40` and the same at tt, on commit 5c0dcf5, which added the preload). The unit current now spreads 1.49 times between ss and ff at -40 C, inside the budget of 1.5, and ss misses by 0.73 dB.

## Why the row stays open

With the spread of attempt 4, the drain peak of 5.25 V at ff and -40 C, and the +3 sigma gain, the largest ratio that holds 5.5 V is about 415 ohm, which gives about 7.4 dBm at ss. Even with no margin for mismatch (about 460 ohm), ss would reach about 7.9 dBm. The row therefore needs a smaller spread of the unit current between ss and ff (about 1.39 times), which the reference sets through the sheet resistance of res_high_po, or more current at ss without more at ff. Neither fits in this landing, and the balun stays at 400 ohm, which keeps 0.07 V of margin at the +3 sigma gain for the extracted array.
