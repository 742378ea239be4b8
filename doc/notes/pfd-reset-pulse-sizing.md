# PFD: reset pulse over 50 ps at slow with doubled wire load

With 3-fin NMOS devices in the up_state and dn_state NAND, the pfd_reset testbench (schematic) gave a reset pulse of 32.5 ps at typical and 44.7 ps at slow, but 52.2 ps at slow with wire_scale = 2. A 2-fin PMOS in the second reset NAND went too far the other way. The pulse fell to 32.2 ps at slow and 23.8 ps at typical, and upb no longer fell below 10% of the supply during an in-phase pulse at slow.

The pulse is set by the time the two reset NANDs take to raise the reset node, and the 1-fin PMOS that drives it is the strongest single control. Changing it by one fin moves the typical pulse by about 9 ps, which is too coarse a step.

The NAND NMOS devices were widened to 4 fins and the PMOS kept at 1 fin. The testbench now gives 30.3 ps at typical, 41.0 ps at slow and 23.3 ps at fast, and 47.2 ps at slow with doubled wire load. upb falls to 46 mV at slow.
