# Pre-driver: edges, duty and rail current

## Design

The pre-driver of each half takes its carrier through a 0.4 pF MIM capacitor into a self-biased inverter (R1 from its output to its input, R2 from its input to VSS), followed by three inverters on VDRV. Every stage uses 5 um fingers with Wp/Wn of 3, and stages 1 and 2 are the same, so that their trip points track.

| Stage | pfet | nfet | Load |
|---|---|---|---|
| 1 | 15 um, nf 3 | 5 um, nf 1 | stage 2 |
| 2 | 15 um, nf 3 | 5 um, nf 1 | stage 3 (fan-out 2) |
| 3 | 30 um, nf 6 | 10 um, nf 2 | stage 4 (fan-out 2) |
| 4 | 60 um, nf 12 | 20 um, nf 4 | LOG, about 0.6 pF (fan-out 5) |

The load on LOG is the line (four sections of 5 ohm and 25 fF), the clock inputs of 18 flip-flops and the NAND inputs of 127 units, twice over because every unit also drives its dummy gate. The cells regenerate the gate edges locally, so the far-end edges of 120 to 150 ps do not reach the CS gates.

## Duty

The gate conduction is set by R2/R1. R2 pulls the input of stage 1 below its trip point, so stage 1 is high for longer and LOG, three inversions later, for less. R1 is 0.35 x 20 um and R2 0.35 x 36.5 um. The gate drive of the cells narrows the pulse by 1.5 to 4 points against LOG, most at ss and 85 C, so R2 centres the conduction between the crossed corners (note "Gate drive of equal delay for every weight", section "Conduction across corners"). The cell timing bench reads:

| Corner | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| CS gate conduction at half of VDRV | 37.5 % | 36.9 % | 37.2 % | 35.8 % | 39.1 % |

These come from `signoff sim signoff/dubhe_polar.toml cell_timing --corner tt,ss -j 2` and `signoff sim tests/crossed/crossed.toml cell_timing --corner ff,ss_hot -j 2` (then ff_cold) on commit 7f7a979, with VDRV held at 1.65 V at every corner. One micrometre of R2 moves the conduction by about 0.25 points (scratch decks with the same load, not kept).

## Rail current

With the cells in steady state, one half draws 2.14 mA from VDRV at tt (2.06 mA at ss, 2.30 mA at ff), so the two halves draw 4.27 mA at tt against a budget of 4.5 mA. The pre-driver takes about 1.25 mA of that and the cells the rest (sweep averages at tt). The same pre-driver before it was scaled, with the first cells, drew 2.03 mA for the pre-driver and 0.80 mA for the cells of one half at tt and 1.65 V, about 5.7 mA for both halves (scratch deck, not kept).

## Failures met on the way

- The first chain (last stage 50/115 um) gave a 102 ps rising edge at the far end of the line, and it was widened to 100/300 um. Once the cells took over the gate edges, that width was only a cost, and the chain was cut back to the sizes above.
- The duty fell from 45 % to 41.4 % when the devices were split into 3 um fingers, because nfet_01v8 at 3 um per finger falls in a narrower bin with a trip point 0.1 V higher. That is why every stage uses 5 um fingers.
- With only 20 pF of decoupling on VDRV, the 1 nH package inductance resonated near 1.1 GHz and the rail rippled by 108 mV. The driver rail needs about 50 pF close to the drivers.
