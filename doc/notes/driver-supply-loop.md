# Driver supply: replica loop and reference

## Design
The unit current is a copy of the reference current. The reference delivers its current into four unit devices (nfet_01v8, W 0.42, L 0.3, each its own instance) that stand under a copy of the cell cascode (nfet_g5v0d10v5, W 3, L 0.5, one per unit, gate on VCAS). The node where the reference meets the replica cascode (reference) drives the follower gate through the res_high_po and MIM filter, and the replica gates sit on the rail at the cells (VDRV_SENSE, wired to the P half after its 0.5 ohm distribution). The loop therefore sets VDRV to the gate voltage at which a unit carries a quarter of the reference current, with its drain at the cells' own level. The follower filter is the dominant pole of the loop.

The reference is the sum of two currents from one self-biased core on VDD33. A PTAT branch (pnp emitters 1 and 24, 6.5 kohm) and a Vbe branch (the unit emitter voltage copied onto 45 kohm by a matched nfet) are mirrored 16 times each into the replica. The two shares give a nearly flat temperature coefficient, so what is left of the spread is the res_high_po sheet corner (325 ohm/sq, +45 and -48). A weak pull-up and a kick device start the core from the zero-current state. The core has no other stable state, because the Vbe branch does not load the PTAT nodes.

In power-down the headers cut the reference feed, the follower drain and the divider top, and VDRV, VCAS and the follower gate are pulled to ground. dpa_bias has a second divider of a quarter of the resistance (four copies of each leg and of each switch), which is on only while FAST is high and sets VCAS from about 1 kohm during the fast settle.

| Port of dpa_supply | Direction | Description |
|---|---|---|
| VDD33, VSS | supply | |
| PDH | input | power-down, VDD33 level |
| FASTH, FASTHB | input | fast-settle switches, VDD33 level |
| VCAS | input | cascode gate, for the replica cascode |
| VDRV | output | driver rail |
| VDRV_SENSE | input | rail at the cells, for the replica gates |

## Results
Every figure comes from the schematic netlists. The units rows are from `signoff sim signoff/dubhe_polar.toml units --corner C`, with `--at temp=85` for ss and `--at temp=-40` for ff where the table says so.

| Corner | VDRV | Unit current | Reference into the replica | Spread per unit | VDRV at the cells against the replica gate |
|---|---|---|---|---|---|
| tt | 1.730 V | 112.9 uA | 452 uA | 0.12 % | 0.0 mV |
| ss | 1.673 V | 97.9 uA | 392 uA | 0.23 % | 0.0 mV |
| ff | 1.801 V | 133.1 uA | 533 uA | 0.08 % | 0.0 mV |
| ss at 85 C | 1.946 V | 94.4 uA | 381 uA | 1.24 % | 0.0 mV |
| ff at -40 C | 1.593 V | 131.8 uA | 527 uA | 0.09 % | 0.0 mV |

The unit current spreads 1.40 times from ss at 85 C to ff at -40 C, and the reference 1.38 times. The offset reads zero because both halves carry the same load through equal resistors. The units bench at tt gives the same figures with reltol 1e-4 as with its own 1e-3.

The loop in AC was run with the AC part of the stability bench copied into a deck without the whole circuit (`ngspice -b`, one corner each):

| Corner | VDRV over VDD33 at 10 MHz | Loop gain | Unity gain | Phase margin | Peaking |
|---|---|---|---|---|---|
| tt | -47.4 dB | 29.0 dB | 0.18 MHz | 76 degrees | 0 dB |
| ss | -48.7 dB | 28.6 dB | 0.15 MHz | 80 degrees | 0 dB |
| ff | -46.2 dB | 28.0 dB | 0.19 MHz | 76 degrees | 0 dB |
| ss at 85 C | -44.1 dB | 1.7 dB | | | 0 dB |
| ff at -40 C | -48.6 dB | 33.4 dB | 0.32 MHz | 63 degrees | 1.9 dB |

The AC part of the whole stability bench (`signoff sim signoff/dubhe_polar.toml stability --corner tt`) printed -47.8 dB, 0 dB of peaking, 29.0 dB of loop gain, 0.18 MHz and 76 degrees before its transient part was stopped unfinished, so that bench gave no figure to signoff.

A fixed-seed mismatch run of 30 copies of dpa_supply at tt (seed 11, `ngspice -b`) gave sigma(VDRV) of 18.1 mV and sigma of the reference current into the replica of 1.3 %. At about 1.3 /V that is 2.4 % of the unit current for every cell together, 7 % at 3 sigma. Sixty separate unit devices at the same bias (seed 7) gave sigma(I)/I of 4.4 % for one unit, so the four-unit replica alone contributes 2.2 %.

The start-up bench (`signoff sim signoff/dubhe_polar.toml startup --corner tt`) gives 284 ns from the end of the 1 us supply ramp with PD low to the last of the reference current, VDRV and VCAS within 1 % (236 ns before the follower gate switches were widened). That run used fast-settle switches of 12 n and 12 p units; the present sizing of 24 n and 4 p units was checked in AC and in a scratch release transient only. It takes FAST as high from the start of the ramp until 32 code clocks after it, as the settle counter gives from its reset state. The bias and reference take 2.14 mW from VDD33 at tt beside the 3.7 mA of the follower.

## Crossed corners
The units bench was run once at each corner of tests/crossed/crossed.toml (`signoff sim tests/crossed/crossed.toml units --corner C`). VDRV at the cells stays within 0.001 mV of the replica gate at all five. The spread per unit is 0.09 % at ff_cold and misses 0.5 % at the other four: 1.24 % at ss_hot, 2.27 % at ff_hot_low, 1.45 % at ss_rlow and 0.55 % at ff_rhigh. The cause is not analysed yet. Three of the four run VDD33 at 3.0 V, where the replica drain sits close to the mirror's supply. The start-up and stability benches were not run at the crossings.

## Open items
- After power-down release VDRV is 1.59 V against 1.73 V when FAST opens after 284 ns, and then creeps through the 1 Mohm and 21.6 pF follower filter (1.654 to 1.658 V over the last 200 ns of the run at tt). The start-up bench fails its tail check in that case, and startup_supply stays in signoff/pending. A scratch release transient with a resistor load instead of the switched inverters reached 1.70 V by the end of FAST, so the switched load slows the fast loop, which is not analysed yet.
- At ss and 85 C the unit needs VDRV of 1.95 V, close to the 1.98 V rating of the thin-oxide pre-drivers, the output mirror runs out of headroom below 3.0 V, and the loop gain falls to 1.7 dB. The reference should have a slightly negative temperature coefficient, or the replica current should be lower hot.
- The bias and reference take 2.14 mW against the 1.5 mW budget, mostly the 452 uA of the four-unit replica and the 150 uA of the divider.
- The replica's 3-sigma error is 7 %, not 2 to 3 %, because one unit has 4.4 % sigma in the kit's mismatch model. Reaching 3 % would take about 19 units and 2 mA.
- The power-on case relies on FAST from the reset state of the settle counter. With PD low at power-on the logic has no reset, so that state is not guaranteed. Without FAST the cascode gate filter (232 kohm, 18 pF) alone takes about 20 us.

## Attempts that were dropped
A native level shift above the replica with a density-matched follower, biased in proportion to the reference, was tried first in scratch operating points with a 390 ohm rail load. VDRV sat from -36 mV (ss at 85 C) to +28 mV (ff at 85 C) from the replica's gate level. The native runs near 9 uA/um with gm/Id of about 6 /V, and the rail load does not follow the reference, so a density ratio that moves by 20 % costs 30 mV. Closing the loop through the follower removes that error.

A Banba reference with the Vbe resistors across the two emitters settled at ss and -40 C into a state with both pnps nearly off and all the current in the resistors (5.8 uA instead of 10.6 uA), with the start-up already released. The Vbe share now comes from a separate branch.
