# Detector averages settling from the operating point

In the first buffer bench runs, the duty that the detector sees drifted by about 0.4% over the first 30 ns of each run, while the duty of out at half the supply moved by less than 0.1%. Runs of a few codes, 3 ns each, read the seen duty before it had settled.

The operating point is taken with the oscillator not yet running, so the detector's averaging filters start near a rail. The filters' input resistors draw their charging current from out and outb, which shifts the outputs' levels, and so their averages, until the filters settle with their two 5 ns poles.

The bench now starts every run with the filter nodes at half the supply, and the seen duty then holds within 0.03% from 4 ns to 10 ns, after which it follows the oscillator's own slower settling. The confirming run starts the filters at the averages that the sweep measured, each times the ratio of settled average to clock level that the nominal detector run measures (0.98 on the clk side, because of the half-step divider). Without that ratio the clk side started 7 mV high, and a confirming run at slow read duty_hi high at a code 0.5% below the threshold.
