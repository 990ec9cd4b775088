# Supply parameters of the corners

The sign-off command writes `.param vdd` and `.param vdd33` for each corner, once in the header of the run deck and again after the deck's own lines. benches/lib/macro_tb.spice also held `.param vdd=1.8 vdd33=3.3`, which lands between the two, so every whole-circuit deck defined both supplies three times and relied on ngspice to keep the last definition. If it keeps any other, the slow and fast corners run at 1.8 V and 3.3 V with only the process and temperature of the corner, and every corner figure is wrong.

The defaults are now removed from every deck and library, so vdd and vdd33 come only from the corner. A deck keeps its own defaults only for parameters that the corners do not set (the carrier, the ripple and the code).

Before the change, the pdcurrent deck was started at ss with `signoff sim` and its initial transient solution was read: VDD18 stood at 1.62 V and VDD33 at 3.0 V, so in that deck ngspice did keep the corner's values. No run of the other decks was checked in this way, and whether an earlier corner run took the defaults is not known.
