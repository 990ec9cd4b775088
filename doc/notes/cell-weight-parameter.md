# Cell weight as a parameter

The weight of a cell must be one instance of the unit device with m equal to the weight. ngspice ignores m on a subcircuit instance (a cell instantiated with m=8 drew the current of one unit), so the weight is a parameter `units` that sets the m of the gate drive of every unit, the current source, the cascode and the dummy gate.

xschem writes no parameters on the .subckt line of the cell it netlists as the top, so the Makefile adds `units=1` to that line after netlisting.

A later check in ngspice 45 found m on an instance of dpa_cell to scale every device inside it. An instance with `units=8 m=4` drew exactly the current of four separate 8-unit cells at tt, unlike the first observation above. The cell timing bench uses such instances for the cells that only load its carrier line. The product netlists keep one instance per cell, because copies made with m share one mismatch draw.
