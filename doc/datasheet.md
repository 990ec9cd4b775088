# dubhe-polar datasheet

dubhe-polar is a 7-bit digitally controlled power amplifier for the envelope path of a digital polar transmitter, as a SKY130 hard macro. Two pseudo-differential halves of current cells switch complementary 0.9 GHz carriers into a lumped balun, and a 7-bit code sampled at 112.5 MS/s sets how many unit cells conduct. The carrier phase comes in on LOP and LON, so the macro forms the product of the amplitude code and the phase-modulated carrier.

Each half holds 15 thermometer cells of 8 units and binary cells of 4, 2 and 1 units. A cell latches its enable on the low half of its own carrier, so it never emits a partial pulse. The cells' current sources take their gate drive from VDRV, which a cascoded native follower makes from VDD33 under a replica loop, so the unit current is a copy of an on-chip reference and the rails' ripple stays off the output.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD18 | supply | 1.62 to 1.98 V | logic, line buffers, sites and level shifters |
| VDD33 | supply | 3.0 to 3.6 V | driver supply, bias and reference; the drains through the balun's feed |
| VSS | supply | 0 V | ground, through three bond wires |
| LOP, LON | input | RF | complementary carriers, 0 dBm available from 50 ohm each, 0.9 GHz |
| CLK | input | VDD18 | code clock, 112.5 MHz, asynchronous to the carrier |
| CODE[6:0] | input | VDD18 | amplitude code, sampled on the rising edge of CLK |
| PD | input | VDD18 | power-down, active high |
| SETTLE[1:0] | input | VDD18 | settle count after power-down release: 16, 32, 64 or 96 clocks |
| READY | output | VDD18 | high once the settle count has ended |
| OUTP, OUTN | output | RF | cascode drains, biased at VDD33 through the balun's centre feed |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD18 | 1.62 | 1.80 | 1.98 | V |
| VDD33 | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | | 0.9 | | GHz |
| Carrier level at LOP and LON, from 50 ohm | | 0 | | dBm |
| Code clock | | 112.5 | | MHz |
| Balun load, differential (rdiff), into 50 ohm | | 400 | | ohm |

The corners of the results are tt (1.80 V, 3.3 V, 27 C, typical resistors and capacitors), ss (1.62 V, 3.0 V, -40 C, resistors and capacitors high) and ff (1.98 V, 3.6 V, 85 C, low). The output power rows also run at -40, 27 and 85 C at each corner.

## Using the macro

Hold PD high to power down, and hold it high while VDD18 and VDD33 come up: PD is the only reset of the settle counter. After PD falls, the settle counter holds every cell off for the strapped number of CLK periods and closes the fast-settle switches of the bias for the first half of that count. Strap SETTLE to 64 (the default) or 96 clocks in operation. In the startup bench, whose rail load is one switched inverter a half, the bias settles within 191 to 256 ns of the release with 32 clocks of fast settling (CI run of commit e6ec2dc). With the carriers running in the whole circuit, VDRV at tt is still settling when a 64-clock count ends, so the output amplitude keeps rising for microseconds after READY. READY rises when the count ends, and the code on CODE is then applied one clock later.

The balun must present about 400 ohm between OUTP and OUTN and feed VDD33 at its centre. That ratio keeps the cascode drains under 5.5 V peak at ff and -40 C with the +3 sigma full-scale gain of the mismatch run. A higher ratio gives more output at the slow corner and takes the drains over that limit.

## Results

Every figure comes from one run, `.ci/run` on a clean clone of commit e6ec2dc, through `signoff run signoff/dubhe_polar.toml` and `signoff run signoff/dpa_array.toml`. The table below is written by `make plots` (scripts/datasheet_plots.tcl) from that run's values, one column per corner, with the output power and drain rows at -40, 27 and 85 C in that order. Netlist "schematic" means the schematic netlists of the whole circuit, "layout" the capacitance extraction of the drawn array with its parallel units merged, and "configured" a logic run (Icarus or the OpenROAD flow). The model's figures are the rows evm and model_agreement, and the mismatch rows are composed by the model.

The run of commit 1491893, with the cells drawn as unit groups and the ripple benches at reltol 5e-4, had not ended when this was written. In it array_inl read 0.1169, 0.2914 and 0.1144 LSB, spur_vdd18 -74.74, -65.79 and -68.32 dBc, and spur_vdd33 -64.65, -61.83 and -66.05 dBc at tt, ss and ff. The VDD18 figures lie at the simulator's noise floor (the note on spur figures and tolerance). The table is not yet redrawn from that run.

In CI only the array's own INL row has an extracted figure, with the array's carrier lines driven from bench sources, and the whole-circuit rows run on the schematic array with estimated wiring. The extracted array gives 5.67 mV a unit at tt with 4.8 mA of rail current, against 6.88 mV and 1.9 mA on the schematic (`signoff sim signoff/dpa_array.toml array --corner tt` on commit 3e94841, and with `--schematic`). `make extracted-rows` runs the rows that the specification judges on the layout with the extraction in the whole circuit at tt. On commit 095bca8 it read 6.24 dBm of output power (not met), 55.9 mW of DC power, 17.1 % drain efficiency, 0.61 LSB of INL, and -55.8 and -51.6 dBc of VDD18 and VDD33 spur (at reltol 2e-3). At ss the whole circuit on the extraction fails: the macro's pre-drivers do not swing the drawn carrier lines to their rail, so the cells do not follow the code. It has not been run at ff. The rows that are not met (pout_full at ss, fullscale_spread, the stretch row drain_efficiency, and the output power on the extraction) are listed with their reasons in signoff/pending.

| Row | Netlist | tt | ss | ff |
|---|---|---|---|---|
| function_typical | schematic | 0 |  |  |
| function | schematic | 0 | 0 | 0 |
| pout_full (dBm) | schematic | 8.986 / 9.143 / 9.07 | 7.242 / 7.514 / 7.448 | 10.72 / 10.74 / 10.7 |
| pdc_full (mW) | schematic | 48.95 |  |  |
| inl (LSB) | schematic | 0.1623 | 0.192 | 0.4346 |
| inl_mismatch (LSB) | schematic | 0.0737 to 0.2789 over 30 samples |  |  |
| spur_vdd18 (dBc) | schematic | -70.33 | -69.28 | -74.64 |
| spur_vdd33 (dBc) | schematic | -64.36 | -60.73 | -65.06 |
| wakeup (ns) | schematic | 576.7 | 576.7 | 575.6 |
| pd_current (uA) | schematic |  |  | 3.051 |
| evm (dB) | schematic |  | -54.07 |  |
| drain_peak (V) | schematic |  |  | 5.245 / 5.234 / 5.221 |
| model_agreement (dB) | schematic | 0.1596 | 0.0838 | 0.1788 |
| stability_follower (dB) | schematic | 0 | 0 | 0 |
| stability_idle (dBm) | schematic | -73.96 | -74.61 | -73.42 |
| startup (ns) | schematic | 576.7 | 575.6 | 575.6 |
| logic_bench | configured | 0 |  |  |
| logic_reset | configured | 0 |  |  |
| flow_violations | configured | 0 |  |  |
| flow_setup_slack (ns) | configured | 0.269 |  |  |
| flow_hold_slack (ns) | configured | 0.1039 |  |  |
| drain_efficiency (%) | schematic | 25.07 |  |  |
| pout_settled_amplitude (%) | schematic | 0.009666 / 0.004102 / 0.005373 | 0.02483 / 0.01157 / 0.0006486 | 0.00952 / 0.007543 / 0.01619 |
| pout_settled_phase (mrad) | schematic | 0.04672 / 0.0129 / 0.04541 | 0.03213 / 0.03271 / 0.004497 | 0.1105 / 0.109 / 0.03663 |
| cell_pulse_shortest | schematic | 0.9943 | 0.9936 | 0.9963 |
| cell_pulse_typical | schematic | 0.9943 |  |  |
| cell_pulse_longest | schematic | 1.007 | 1.007 | 1.008 |
| cell_centre_spread (ps) | schematic | 1.099e-05 | 1.621e-05 | 0.0001933 |
| cell_width_spread (ps) | schematic | 0.0006067 | 8.944e-06 | 0.0002539 |
| gate_duty (%) | schematic | 37.54 | 36.88 | 37.23 |
| supply_rejection (dB) | schematic | -46.79 / -46.79 | -48.12 / -48.12 | -45.62 / -45.62 |
| unit_ratio (%) | schematic | 0.09917 | 0.1981 | 0.05063 |
| vdrv_offset (mV) | schematic | 0 | 0 | 0.001 |
| vdrv_rating (V) | schematic | 1.719 | 1.639 | 1.804 |
| bias_power (mW) | schematic | 1.415 |  |  |
| startup_supply (ns) | schematic | 225.6 | 255.6 | 191.1 |
| pd_drain (V) | schematic |  |  | 0.191 |
| fullscale_spread | schematic | 0.03744 |  |  |
| weight_dnl (LSB) | schematic | 0 |  |  |
| array_inl (LSB) | layout | 0.4409 | 1.915 | 0.0643 |

## Plots

Each plot is written by `make plots` from the same run, and says what it shows in its title.

### Output power over temperature and corner

![Output power](plots/pout.png)

The slow corner misses the 8 dBm row by 0.5 to 0.8 dB. The note on output power at the slow corner gives the attempts and the analysis.

### Linearity

![INL](plots/inl.png)

The residual of each of the 8 binary and 15 thermometer codes from the best-fit line, from the linearity bench at each corner.

### Spurs from supply ripple

![Spectrum](plots/spurs.png)

The output at tt around the carrier in 10 MHz bins over the 100 ns window of the ripple benches, with 50 mV peak at 10 MHz on one rail. Only the bins at plus and minus 10 MHz are rows, and the cause of the other bins was not studied.

### Wake-up

![Wake-up](plots/wakeup.png)

The carrier amplitude at the load after power-down release at 5 ns, with SETTLE at 64 clocks. The cells stay off for the 64 clocks of the count (569 ns), and the output is within 0.5 dB of its final amplitude 576.7 ns after release at tt, about 8 ns after the count ends.

### 64-QAM through the model

![Constellation](plots/constellation.png)

The received symbols of the model bench at ss (slow-corner tables), after the matched filter and the best complex gain, against the ideal grid.

### Layout of the cell array

![Array](dpa_array.png)

dpa_array as drawn by layout/dpa_array.tcl, pictured by `make layout-picture`: 355 by 356 um, the two halves mirrored about the column of sites. The note on the array layout describes it.
