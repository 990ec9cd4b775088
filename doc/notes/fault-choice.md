# Choice of the planted cell fault

The first planted fault tied the master pass gate of the cell flip-flop on, leaving a latch transparent while LOG is low. The cell timing bench did not catch it: LOG gates the cell directly and the latch closes one inverter delay after LOG rises, so the window for a late enable is a few picoseconds. That latch is a weaker design but not a visible failure here.

The fault kept is a slave stage clocked on the same phase as the master. The stored enable can then change while LOG is high. With the flip-flop of clocked inverters, the patch swaps the clock inputs of the slave's input stage and of its hold stage, and the bench on a patched copy of commit 7f7a979 reports a shortest pulse of 0.019 of the median at tt (`signoff sim signoff/dubhe_polar.toml cell_timing --corner tt` in that copy).
