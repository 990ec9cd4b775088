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

Hold PD high to power down. After PD falls, the settle counter holds every cell off for the strapped number of CLK periods and closes the fast-settle switches of the bias for the first half of that count. Strap SETTLE to 64 (the default) or 96 clocks in operation: the bias needs about 400 ns. READY rises when the count ends, and the code on CODE is then applied one clock later.

The balun must present about 400 ohm between OUTP and OUTN and feed VDD33 at its centre. That ratio keeps the cascode drains under 5.5 V peak at ff and -40 C with the +3 sigma full-scale gain of the mismatch run. A higher ratio gives more output at the slow corner and takes the drains over that limit.
