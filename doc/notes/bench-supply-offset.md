# Supplies at zero in the first whole-circuit runs

The first whole-circuit runs gave an output of 0.2 mV and a supply of 0 V in every measurement window. The supply sources were written `dc {vdd33} sin(0 {ripple33} ...)`, and in a transient ngspice takes the value of the SIN function, whose offset was 0, not the DC value. The offset is now the supply voltage.
