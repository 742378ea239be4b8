# Edge noise bench: kick responses buried in the solver's own error

The first kick runs of the edge noise estimate gave timing sensitivities whose sign changed from one kick point to the next of the same node, and on the PFD the sign did not follow the direction of the node's edge. A run with kicks of almost no charge (1e-30 C) showed why: the pump's net on-time moved by up to 0.4 ps from cycle to cycle with a 20 ps step cap and by 0.1 ps with a 4 ps cap, while a kick of 10 aC moves it by 0.1 to 0.3 ps. Each kick pulse adds breakpoints, so every kicked cycle is solved on its own time grid, and the solver's error on the edges differs between cycles by as much as the kick's effect.

The bench now compares a kicked cycle only with a cycle solved on the same time grid. The PFD and output decks carry an unkicked copy of the block beside the kicked one, fed by the same ideal sources, and read each kick from the difference between the two copies' edges. The divider deck, where a copy would double the cost of the prescaler, gives every cycle an empty pulse at each kick point, so that all cycles have the same breakpoints. With either scheme, cycles without a kick agree within 3 fs, and the PFD's sensitivities agreed within 6 % between kicks of +10, +5 and -10 aC.

The copy also removes the slow drift of the converter's self-biased input over the run, which had moved the unkicked clk_out edges by 0.17 ps.
