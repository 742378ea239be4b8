# Oscillator benches: KLU lost some operating points

Two of the tuning bench's 32 runs at typical and fast (band 11 and band 12 with the bias cut to 60%, schematic) stopped with "Transient op failed, timestep too small", naming the bias block's amplifier tail. gmin and source stepping did not help, and the other runs of the same bench converged.

The same decks converged with the sparse solver in place of KLU, and with KLU once the bias loops' nodes were given starting values by .nodeset.

The oscillator decks now set .nodeset on the bias nodes (the constant-gm core, the pump reference amplifier and ivco_ref). A run whose operating point still fails is run once more with the sparse solver, and the bench prints a note when it does.
