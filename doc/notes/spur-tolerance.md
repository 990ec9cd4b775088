# Spur figures and the simulator's tolerance

The ripple benches read each sideband with a quadrature mixer over one ripple period, so a spur 70 dB below the carrier at code 64 is a signal of about 0.14 mV at the load. An error of that size is within reach of the Newton tolerance of a run at reltol 2e-3, where the two benches stood until commit b024cba.

All runs below are at tt on the same circuit. The "signoff sim" runs are `signoff sim signoff/dubhe_polar.toml ripple18 --corner tt` (and ripple33) on commits 9a8cc36 (reltol 2e-3) and d228063 (reltol 5e-4). The other runs are the deck that signoff wrote, run again in a copy of its folder with the reltol shown, either under the start-up file that signoff writes (which sets, among others, `ngbehavior=hsa`) or with plain `ngspice -b` without it.

| Bench | Run | reltol | Upper sideband | Lower sideband | spur_dbc | CPU s |
|---|---|---|---|---|---|---|
| ripple18 | signoff sim | 2e-3 | -68.5 dBc | -67.5 dBc | -67.5 dBc | 310 |
| ripple18 | signoff sim | 5e-4 | -77.6 dBc | -74.7 dBc | -74.7 dBc | 476 |
| ripple18 | copy, start-up file | 2.5e-4 | -69.2 dBc | -69.1 dBc | -69.1 dBc | 829 |
| ripple18 | copy, plain ngspice | 5e-4 | -85.3 dBc | -86.0 dBc | -85.3 dBc | 411 |
| ripple33 | signoff sim | 2e-3 | -64.5 dBc | -62.9 dBc | -62.9 dBc | 265 |
| ripple33 | signoff sim | 5e-4 | -65.3 dBc | -64.6 dBc | -64.6 dBc | 454 |
| ripple33 | copy, start-up file | 2.5e-4 | -65.8 dBc | -64.5 dBc | -64.5 dBc | 808 |
| ripple33 | copy, plain ngspice | 5e-4 | -64.7 dBc | -65.2 dBc | -64.7 dBc | 442 |

The VDD33 spur settles at 5e-4: it agrees with 2.5e-4 within 0.1 dB, and the run at 2e-3 read it 1.7 dB high. Both benches therefore run at 5e-4, which costs them about 1.5 times the CPU time of 2e-3.

The VDD18 spur does not settle at any of these tolerances. Its four runs read between -67.5 and -85.3 dBc, and they do not move in one direction as the tolerance tightens, so the figure of the bench shows only that the sideband lies at or below about -67 dBc, 22 dB inside the limit of -45 dBc. Before commit 85f7a79 moved the halves into dpa_array, CI read -70.3 dBc at tt at 2e-3 on a netlist that differs only in its order, which fits the same noise floor. A tolerance tight enough to resolve it was not tried, because 2.5e-4 already takes 2.7 times the CPU time of 2e-3.
