# Time reversal in the RTL co-simulation

With the logic inputs sampled from analog nodes by adc_bridge, Icarus reported "time reversal in Icarus Shim VPI" eight times in a 260 ns run, each at a CLK edge. An input crossing is passed to Icarus inside an analog step that ngspice may later reject and repeat from an earlier time, and Icarus cannot step back. The sign-off tool counts each such line as an error and voids the run.

The decks with the RTL now drive CLK, CODE, SETTLE and the logic's PD as digital events from a vector file (benches/vectors/*.vec), so every input event falls on a breakpoint that ngspice has already accepted. The analog PD of the bias comes from the same event through a dac_bridge with 100 ps edges and 50 ohm. A 60 ns run then gave no time reversal. The decks with the gate-level logic (pout and pdcurrent) keep analog inputs from 50 ohm with 100 ps edges.
