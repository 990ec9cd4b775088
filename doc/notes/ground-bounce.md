# Ground bounce through the package

VSS reaches the macro through three bond wires in parallel, each 0.33 nH and 0.07 ohm, and VDD18 and VDD33 each through 1 nH and 0.2 ohm (benches/lib/macro_tb.spice). The balun, its 50 ohm load and every bench source return to the board ground (node 0), so every whole-circuit bench sees the bounce of the chip ground. The macro holds its own decoupling from each rail to VSS in dubhe_polar_core:

| Rail | Capacitors | About | Sized for |
|---|---|---|---|
| VDD18 | nfet_01v8 gates, 470 of 5 um by 4 um | 74.5 pF | VDD18 within about 10 mV of VSS while a GCLK edge charges the sites, line buffers and decode lines |
| VDD33 | nfet_g5v0d10v5 gates, 850 of 5 um by 4 um, with 22 cap_mim_m3_1 of 30 um by 30 um above them | 50.3 pF and 40.0 pF | the carrier-rate ripple of the follower current, which then returns on chip |

The capacitances were measured in an AC run of the devices alone at tt. With the 1.1 nH of its package loop (1 nH and the three VSS wires), the decoupling of VDD33 alone resonates near 500 MHz and that of VDD18 near 555 MHz, lower with the other capacitance on each rail. Both lie well below the carrier at 0.9 GHz and its second harmonic at 1.8 GHz, and between the fourth and sixth harmonics of the code clock.

## Bounce at tt

The figures below come from `signoff sim signoff/dubhe_polar.toml pout --corner tt` (27 C), peak to peak over the 100 ns window at full code. The spectral lines come from the saved waveforms of a copy of the same deck with extra probes, over 64 carrier periods.

| Node | Against the board ground | Against the chip VSS |
|---|---|---|
| VSS | 67 mV | |
| VDRV | 64 mV | 33 mV, of which 15 mV at 1.8 GHz |
| VCAS | 69 mV | 15 mV, of which 4.3 mV at 0.9 GHz |

The halves draw their currents in antiphase, so the carrier line on VSS is small (0.6 mV at 0.9 GHz, 1.7 mV at 1.8 GHz), and most of the 67 mV comes from the fast edges of the output stage. VDRV and VCAS follow the chip ground through their decoupling. Against VSS, VDD18 moves by 10 mV, with 3.3 mV at 562.5 MHz (the fifth clock harmonic, close to its resonance), and VDD33 by 4 mV.

With VSS through a single 1 nH wire, the first benches had seen 0.24 V peak to peak on VDD33, 0.25 V on VCAS and 0.28 V on VDRV against the bench ground, mostly at 1.8 GHz. The benches then took VSS as the ground plane until the three wires and the decoupling were added.
