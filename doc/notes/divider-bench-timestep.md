# Divider benches: runs aborted with "Timestep too small"

The prescaler sweep aborted at scattered frequencies and corners ("Timestep too small", trouble with node clk_drive or clk_source), mostly below 2 GHz. Changing reltol, gmin or the method to gear moved the failures but did not remove them. The divider deck also failed its operating point with every node at NaN.

Three causes were found. The bench's own driver inverters had no junction geometry, and once it was added the NaN operating point no longer appeared. With the default chgtol of 10 fC, the 0.15 fF wire loads, which swing about 0.1 fC, never limit the step, so the solver took 10 to 17 ps steps through switching edges, overshot internal nodes by 0.1 V and then failed to converge. With the step cap at period/80 some runs also aborted exactly on a source edge after a quiet stretch, where steps of exactly the cap had added up to the edge time.

Both benches now give every device its junction geometry, set `chgtol=1e-18`, cap the step at a fraction of the period that does not divide it, and start with `uic`, which is an all-low power-up state and avoids the operating point of nodes that have no DC path. With these settings no run stayed stopped at any of the five corners. The sweep also reruns a stopped run once with a six times finer step cap. That was needed once, at 0.2 GHz at fast-hot, where the rerun completed and showed the prescaler dividing by 3 because leakage discharges a precharged node during the long clock phase. The divider was also run at the five corners with the closed-loop deck's options (`klu rshunt=1e10`, 4 ps step, operating point) and counted 16 and 19 correctly at each.
