# Real-number model

dubhe_polar_model (rtl/dubhe_polar_model.sv) is a real-number SystemVerilog model of the macro for polar-path simulations in Icarus (`iverilog -g2012`). It holds the complex fundamental of the differential drain voltage, OUTP minus OUTN, for each of the 128 codes, and turns it into the load voltage through the two-port equation of the lattice balun. Its tables are made at the corner that it stands for, by a short transistor run of the output stage.

## Ports and parameters

| Port | Direction | Type | Description |
|---|---|---|---|
| code | input | logic [6:0] | amplitude code |
| phase | input | real | carrier phase in radians, the carrier being sin(phase) |
| load_voltage | output | real | voltage on the load, load_amplitude sin(load_phase) |
| load_amplitude | output | real | amplitude of the load voltage at this code, volts |
| load_phase | output | real | phase of the load voltage, the carrier phase plus the table phase and the balun's phase |

| Parameter | Default | Description |
|---|---|---|
| CODE_TABLE | none | per-code table: code, drain amplitude in volts, drain phase in radians, one line a code |
| CELL_TABLE | none | per-cell DC currents for the static equation: half (p, n), cell (t0 to t14, b0 to b2), amperes |
| RATIO | 8 | balun impedance ratio, differential drain resistance over the load resistance |
| LOAD_RESISTANCE | 50 ohm | load resistance |
| ELEMENT_Q | 15 | quality factor of each lattice element |
| CENTRE_FREQUENCY | 0.9 GHz | frequency at which the lattice resonates |
| CARRIER_FREQUENCY | 0.9 GHz | carrier frequency |
| BLOCK_CAPACITANCE | 100 pF | DC block in series with the inductor arm to the load |

Feed `phase` with the modulated phase alone (for example atan2(Q, I)) and read load_amplitude and load_phase as the complex envelope, or feed it with 2 pi f t plus the modulated phase and read load_voltage as the waveform on the load. Lines of a table that begin with `#` are comments. The model stops with a fatal error on a missing or unreadable file, a code out of order, fewer or more than 128 codes, and a cell that is missing or given twice.

With a cell table, the drain amplitude of a code is the sum of the DC currents of the cells that are on in both halves, times Rdiff/2 (200 ohm at ratio 8). The phase is taken from the code table if one is given as well, and is zero otherwise. This static equation leaves out the conduction angle and the compression of the output stage, so it is used for INL under mismatch and not for power.

The balun equation is that of benches/lib/balun.spice. The drain chokes and the arms to ground load only the drains, so they do not enter the ratio of the load voltage to the drain voltage. At ratio 8 the model gives a gain of 0.33812 and a phase of -1.5657 rad, as an AC run of that subcircuit does.

## Tables

scripts/model_tables.tcl runs benches/model_tables.sp through the sign-off header and netlist of the corner. The deck holds both halves (36 cells and two dpa_driver pre-drivers on their carrier lines) with the real dpa_bias and dpa_supply, the bench balun and its 50 ohm load. The carriers are 0 dBm sines from 50 ohm, and the supplies are ideal sources at the corner's voltages, without the package. VCAS and VDRV come from the real bias blocks, with fast-settle closed for the first 45 ns and the rail's load carried in the operating point (benches/lib/vdrv_preload.spice), as in the settled whole-circuit benches.

From 50 ns the code steps from 0 to 127, three carrier periods a code. The enable lines are driven from 50 ohm with 100 ps edges and change half a period after a falling edge of LOG at tt, so that each cell stores its new enable on the next falling edge with half a period of margin. The script finds the steps from the LSB enable, and measures the fundamental of OUTP minus OUTN over the last whole period of each code, which ends where the next code is stored. It prints the spans of VDRV and VCAS over the 128 windows and their largest change from the period before, to show that the bias is settled in every window, and the INL, DNL and AM-PM of the table.

## Model bench

The bench `model` (scripts/model_bench.tcl) runs at every corner:

1. It makes the table at the corner.
2. It compiles the model on that table and samples load_voltage over one carrier period at code 127, which gives model_pout_dbm.
3. It runs benches/model_steady.sp, the whole circuit of the output power bench at code 127 through steady_code.spice, without the gate-level logic beside it. Fast-settle closes for 45 ns, and the carrier is measured over 27 periods from 55 to 85 ns. The run prints steady_settled_pct and the drift of VDRV and VCAS between the first and last 9 periods.
4. It prints agree_db, the magnitude of the difference of the two powers (row model_agreement).
5. It runs 64-QAM through the model and prints evm_db (row evm, judged at ss).

The 64-QAM signal is 2000 symbols from a fixed-seed generator at 7.5 MSym/s, shaped by a root-raised-cosine filter of roll-off 1/3 spanning 32 symbols each side, at 15 samples a symbol (112.5 MS/s). The amplitude is quantised to the code with the signal's peak on code 127, without predistortion, and the phase path is ideal and time-aligned. The receiver applies the matched filter, leaves 64 symbols out at each end, removes the best complex gain and takes the rms error over the rest. The chain alone, without quantisation, reads -71 dB, and with ideal 7-bit quantisation -58.2 dB (a linear table with no phase gives the same in the model).

## Mismatch through the model

The mismatch bench writes the 36 DC cell currents of each sample as a cell table, runs the model on it for all 128 codes and takes inl_lsb (row inl_mismatch) and dnl_lsb (row weight_dnl) from the model's output. It also composes the INL from the currents directly and fails if the two differ by more than 0.001 LSB. The weights of the cells are read from the netlist of dpa_half, so that the bench draws the cells as they are built.

Over the 30 fixed-seed samples at tt the model reads an INL of 0.074 to 0.279 LSB (row inl_mismatch, at most 2 LSB), and the nominal currents read a DNL of 0.0000 LSB (row weight_dnl, at most 0.1 LSB). The sigma over mean of the full-scale current stays 0.037 (row fullscale_spread, pending). These are from `signoff sim signoff/dubhe_polar.toml mismatch --corner tt -j 2` on commit c03e26a, which took 1117 CPU seconds for the 31 runs.

## Results

Every figure below is from `signoff sim signoff/dubhe_polar.toml model --corner C` on the schematic netlists of commit 1a7bae1, two runs sharing a loaded machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| model_pout_dbm, model at code 127 | 8.307 dBm | 5.820 dBm | 10.173 dBm |
| steady_pout_dbm, transistors at code 127 | 8.315 dBm | 5.767 dBm | 10.190 dBm |
| agree_db (row model_agreement, at most 0.5 dB) | 0.009 | 0.053 | 0.017 |
| evm_db (row evm at ss, at most -30 dB) | -53.9 | -47.9 | -54.9 |
| table_inl_lsb, 8 binary and 15 thermometer codes | 0.11 | 0.33 | 0.11 |
| table_dnl_lsb | 0.20 | 0.29 | 0.26 |
| table_ampm_deg, codes 8 to 127 | 1.27 | 2.30 | 0.71 |
| table_vdrv_step_mv, largest change from the period before | 2.08 | 1.95 | 2.33 |
| table_vcas_step_mv | 0.06 | 0.02 | 0.02 |
| steady_settled_pct, amplitude change across the window | 0.079 | 0.139 | 0.023 |
| steady_vdrv_drift_mv | 0.44 | 0.41 | 0.35 |
| table_cpu_s, staircase of 478 ns | 998 | 965 | 980 |
| steady_cpu_s, whole circuit for 85 ns | 228 | 236 | 262 |
| CPU time of the whole bench | 1239 s | 1212 s | 1233 s |

The spans of VDRV (11 to 18 mV) and VCAS (7 to 20 mV) over the 128 windows are mostly a level that depends on the code, because the change of either node from the period before stays near 2 mV and 0.06 mV. The 2 mV is the tail of the VDRV dip that follows each code change (see below), and it leaves a pattern in the table of -0.2 LSB (tt) to -0.29 LSB (ss) on each thermometer step from code 64 up and about +0.15 to +0.24 LSB on the code after it, which sets table_dnl_lsb. That pattern comes from the staircase, not from the steady codes that the tables stand for. Four periods a code would shrink it further at about 30 % more CPU time.

The figures of the table above were taken before the settled benches carried the rail's load in the operating point, when VDRV sat under the loop's level. With the preload in both decks, the bench at ss (`signoff sim signoff/dubhe_polar.toml model --corner ss` on commit b0a921b) read 7.158 dBm from the model and 7.266 dBm from the transistors, agree_db 0.108 and evm_db -54.1 dB. The output power row at ss is open (signoff/pending).

## Tolerance check

The bench was run once more at tt with reltol 1e-3 in both decks, in a copy of commit 1a7bae1 (`signoff sim signoff/dubhe_polar.toml model --corner tt` there). Against reltol 5e-3:

| Figure | reltol 5e-3 | reltol 1e-3 |
|---|---|---|
| model_pout_dbm | 8.3065 | 8.3120 |
| steady_pout_dbm | 8.3150 | 8.3029 |
| agree_db | 0.0085 | 0.0091 |
| evm_db | -53.90 | -53.15 |
| table_inl_lsb | 0.114 | 0.163 |
| table_dnl_lsb | 0.198 | 0.147 |
| table_ampm_deg | 1.27 | 1.35 |
| CPU time of the whole bench | 1239 s | 1336 s |

Both powers move by about 0.01 dB. The INL and DNL of the table move by 0.05 LSB, which is the size of the code-change tail above, so read them to about that.

## Two periods a code

The first staircase held each code for two periods. Its table at tt read a DNL of 0.49 LSB at reltol 5e-3 (`signoff sim` at tt) and 0.79 LSB at reltol 1e-3 (a plain ngspice run of the same deck with the header and cells of that corner). The step onto every thermometer code 8m read low and the step after it read high by about the same amount, growing with the code to -0.8 LSB at code 120. A code change dips VDRV by about 3 mV for one to two periods, and with gm/Id near 1.3 /V that moves every cell that is on by about 0.4 %, close to half an LSB at code 120. The measured second period still held part of that dip. Three periods a code cut the pattern to the figures above. The two runs agreed at code 127 within 0.002 dB and read an INL of 0.157 and 0.158 LSB.

## Step limit of the staircase

The staircase keeps the 20 ps step limit of its .tran card. With 40 ps it ran in 12 702 time points against 24 750, but every code of the table read about 1.2 % low and 0.04 rad late at tt, and the model's output at code 127 fell from 8.986 to 8.885 dBm. That moved agree_db from 0.161 to 0.262 dB, a third of its margin to row model_agreement, and evm_db from -50.30 to -49.82 dB (`signoff sim signoff/dubhe_polar.toml model --corner tt` with the 40 ps card, against the CI run of commit 6774ad2). The same record thinned to every other point read 0.06 % low at code 127, so the error is in the simulation and not in the measurement of the phasor.

## Planted fault

tests/faults/half_thermometer_weight.patch gives thermometer cell 5 of dpa_half 7 units. The mismatch bench reads the weights from that netlist, and the model then reads a DNL of 1.00 LSB at code 48 on the nominal currents, against 0.0000 without the patch and a limit of 0.1 LSB (row weight_dnl). Its inl_lsb moves from 0.0000 to 0.52 LSB, within the 2 LSB of the INL row. Both figures are from `signoff sim signoff/dubhe_polar.toml mismatch --corner tt --samples 0`, once in the project and once in a patched copy after `make netlists`. The fault reruns one mismatch run of about 40 s.
