# Bias: vbn fed through a PMOS mirror was 7% high and 17% spread

The first bias drove the vbn diode from a 4-fin PMOS that shared its gate with a 1-fin PMOS feeding a quarter-current degenerated copy of the sinks. In schematic operating points of that version, vbn carried 10.7 uA instead of 10 uA at every corner, and a 40-seed threshold mismatch run (15 mV/sqrt(nfin)) gave a vbn current sigma of 16.7%.

The two PMOS devices sat at different drain voltages (0.24 V and 0.39 V source-drain), which gave the systematic error. The spread came from the 1:4 PMOS pair itself, which runs near subthreshold where 17 mV of threshold mismatch is worth about 17% of current. Source degeneration was not tried, because by hand estimate the PMOS had only about 0.1 V to spare at 0.665 V.

The PMOS mirror was removed. The sink gate driver now feeds the vbn diode through Rbn, so the sink gate sits one V/R drop above vbn. The diode runs at the density of the pump sink, their gate-source voltages cancel, and vbn carries V/R inside the regulating loop. In the bias_op testbench vbn now carries 10.06 uA at typical with a 5.3% mismatch sigma, and the block lost two transistors.
