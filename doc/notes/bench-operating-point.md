# Benches: operating point failed at the fast corner

At the fast corner, band 15, ngspice could not find the operating point of the oscillator deck ("Transient op failed, timestep too small"), although gmin and source stepping were tried.

The cell has two local loops (the load's common-mode feedback and the level shift into node2) whose gain is high at the fast corner, and some nodes have no DC path other than through device leakage.

The benches now set `.options rshunt=1e10`, which gives every node a 10 GOhm path to ground. It adds 70 pA at most to any node, far below the cell's currents and below the loop filter's own leakage budget.
