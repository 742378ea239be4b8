# Bias: the constant-gm core's first start-up branch did not converge

The first start-up branch sensed the unit diode with an 8-fin NMOS, whose drain, pulled up from enable through 1 MOhm, drove a small NMOS that pulled the feed gates down until the core ran. In operating points of the bias alone the solver failed at typical and -40 C and at fast and -40 C, 0.665 V ("Timestep too small" with every branch current at NaN), although gmin and source stepping were tried.

The core has a zero-current state and a running state, and the sensing pair added a third high-gain loop between them, which left the solver without a path from its starting guess.

A 4 MOhm resistor from enable into the unit diode now removes the zero-current state without any loop. It feeds under 0.2 uA, which moves the core current by under 1% over the supply range. The operating points converge at all 27 points of process, temperature and supply.

With the compensation first tried, 200 fF on the amplifier output and a 110 kOhm amplifier tail, the core's current after enable settled to 2% in 58 ns at typical and 124 ns slow and cold (transient of the bias alone, gear). With a 40 kOhm tail it settles in 16 to 64 ns, inside the 100 ns that the start-up sequence waits. A 50 fF capacitor made the loop oscillate when cold.
