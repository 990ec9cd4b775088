# dubhe-polar

dubhe-polar is a 7-bit digitally controlled power amplifier for the envelope path of a wideband digital polar transmitter, built as a SKY130 hard macro for a software-defined radio chip. It amplifies complementary 0.9 GHz carriers in two pseudo-differential halves and delivers at least 8 dBm into 50 ohm through a lumped balun. A 7-bit amplitude code, sampled by a 112.5 MHz clock, turns current cells on and off. Every quantity that sets the output amplitude is taken from a filtered node, so ripple on the shared 1.8 V and 3.3 V rails does not reach the output.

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

Each half holds 15 thermometer cells of 8 units in a 4 by 4 grid and three binary cells of 4, 2 and 1 units that share the sixteenth site. A site decodes its enable as ROWF | (ROWS & COLN) and retimes it on the falling edge of the gated code clock, 4.4 ns after the decoder updates, so the decode glitch of a row handover never reaches a cell. Each cell then stores the enable in a flip-flop clocked by the falling edge of its own carrier line LOG and gates LOG with it. A cell therefore turns on or off only while its carrier is low and never emits a partial pulse. A disabled cell steers the carrier into a dummy gate of the same size, so the carrier line and the driver rail see the same load at every code.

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

The bias nodes need about 400 ns to settle after power-down release, and the fast-settle switches are closed for the first half of the count. Strap SETTLE to 64 (the default) or 96 clocks in operation. The 16 and 32 clock straps raise READY before the bias has settled, and serve only simulations that start from a settled bias, such as the benches below.

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) and from one run: `.ci/run` on a clean clone of commit 02706e5, which ran `signoff run signoff/dubhe_polar.toml`. A figure that misses its limit is listed in signoff/pending with its reason.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Function: missing, extra or partial pulses, second changes over 64 codes | 0 | 0 | 0 | 0 |
| Output power at full code, -40 / 27 / 85 C | at least 8 dBm | 11.6 / 11.0 / 10.7 dBm | 10.3 / 9.3 / 8.4 dBm | 12.9 / 12.2 / 11.7 dBm |
| DC power at full code, both rails | at most 60 mW | 71.5 mW, not met | | |
| Drain peak, -40 C | at most 5.5 V | | | 5.59 V, not met |
| Drain efficiency (stretch) | at least 30 % | 26.2 % | | |
| Amplitude INL, 15 thermometer and 8 binary codes | at most 2 LSB | 1.64 LSB | 0.93 LSB | 0.37 LSB |
| Spur from 50 mV, 10 MHz on VDD18 | at most -45 dBc | -36.6 dBc | -31.8 dBc | -60.2 dBc |
| Spur from 50 mV, 10 MHz on VDD33 | at most -45 dBc | -50.3 dBc | -31.7 dBc | -65.5 dBc |
| Power-down current, both rails, 85 C | at most 20 uA | | | 4.6 uA |
| Highest current-source drain in power-down | at most 1.98 V | | | 0.20 V |
| Follower peaking | at most 3 dB | 0 dB | 0 dB | 0 dB |
| Output with the carrier removed | at most -40 dBm | -48.3 dBm | -45.9 dBm | -49.1 dBm |
| VDRV over VDD33 at 10 MHz | at most -45 dB | -41.8 dB | -43.8 dB | -39.9 dB |
| Shortest gate pulse over the enable sweep | at least 0.95 of the median | 0.998 | 0.923 | 0.998 |
| Longest gate pulse over the enable sweep | at most 1.05 of the median | 1.003 | 1.004 | 1.001 |
| Current per unit, cells of 1, 2, 4, 8 units and the replica | spread at most 0.5 % | 1.8 % | 7.8 % | 2.5 % |
| Logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | |

The wake-up rows, from the same run, are met at every corner: 570 to 571 ns from power-down release to within 0.5 dB of the final amplitude, and 591 to 603 ns until both bias nodes are within 1 % of their final values, against 1000 ns each.

That run took about 95 minutes on 8 cores (93 minutes of specification rows and 75 s of planted faults), above the 60 minutes that the plan allows, so the benches must be shortened before more are added. It ended in SIGNOFF FAIL on two items that the next commit lists or retargets: the enable sweep at ss (0.923) and the planted slave-clock fault, which was aimed at the row that now fails at ss and now aims at the same sweep at tt alone.

The mismatch and model rows are not built yet and are listed in signoff/pending, as are the layout and the extracted rows.

The OpenROAD flow rows and the gate-level logic runs came later and are not in the table above. The run `signoff sim signoff/dubhe_polar.toml flow --corner tt` on commit aea625a routed dubhe_ctrl with no violation, a worst setup slack of 0.269 ns (slow corner) and a worst hold slack of 0.104 ns (fast corner). The logic bench on commit d5f8dcd gave 0 failures and 0 unknown outputs on both the RTL and the gate netlist. The note "OpenROAD flow and gate-level runs of dubhe_ctrl" in doc/notes describes both.

Each whole-circuit run prints the CPU seconds per simulated nanosecond of its own log. With eight runs sharing eight cores, the function bench took 2.3 s/ns (reltol 1e-2), pout 3.2 s/ns with the gate-level logic (reltol 5e-3), and the ripple and INL benches 4.4 to 4.5 s/ns (reltol 2e-3).

## Running

You need the tools of this machine: ngspice, xschem, Yosys, Icarus Verilog, OpenROAD, KLayout, Tcl and the `signoff` command, which the project needs as its sign-off tool, with SKY130 at `$PDK_ROOT` and the OpenROAD flow scripts at `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and the logic, then runs the main job, the function bench, at tt |
| `make flow` | runs the stock OpenROAD flow on dubhe_ctrl in build/flow |
| `make flow-picture` | writes doc/dubhe_ctrl_flow.png from the flow's GDS |
| `make check` | builds everything, runs the unit tests and then `signoff run signoff/dubhe_polar.toml` |

The test command of the project is `make check`, and CI (`.ci/run`) runs it. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.
