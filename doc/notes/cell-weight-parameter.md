# Cell weight as a parameter

The weight of a cell must be one instance of the unit device with m equal to the weight. ngspice ignores m on a subcircuit instance (a cell instantiated with m=8 drew the current of one unit), so the weight is a parameter `units` that sets the m of the current source, the cascode, the dummy gate and the final gate inverters.

xschem writes no parameters on the .subckt line of the cell it netlists as the top, so the Makefile adds `units=1` to that line after netlisting.
