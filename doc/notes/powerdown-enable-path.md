# Power-down current through the cell enables

The first pdcurrent run at ff and 85 C drew 1.98 mA from VDD18 in power-down, against 20 uA. The clock of the sites is gated in power-down, so their retiming flip-flops kept whatever enable they held, and a high ENS (VDD18) reached the pass gates and pfet drains of cells whose rail VDRV was pulled down. The drain-to-well junctions and the clocked feedback then fed VDRV from VDD18 (0.85 V was found on VDRV).

The line driver of each site is now a NOR of the stored enable and PD, so every ENS is low in power-down whatever the flip-flop holds. After release the sites load the decoder's low outputs on the first gated clocks, before READY.
