# Complement skewed by the detector's load

Once the output converter drove the clock gate instead of the BUFx12f, and the detector's averaging filters hung on out and outb, the duty that the detector sees (50% plus the difference of the two averages over twice the supply) came out 0.18% below the duty of clk_out at typical, 0.22% at slow and 0.17% at fast. The trim would then have centred clk_out that far above the detector's threshold.

outb was made by a 3-fin NMOS and 4-fin PMOS inverter. The detector's 100 kOhm input resistors draw current from both outputs, so each output level, and with it each average, depends on the strength of its driver as well as on the timing of its edges.

The complement inverter is now 6 fins NMOS and 7 fins PMOS. Without mismatch the difference is about 0.04% at the three corners (scratch runs with a 42 mV sine in place of the oscillator). With mismatch the buffer bench prints the largest difference over its seeds as path_difference_pct, -0.24% to -0.30% in its runs of 2026-12-22, within the 0.5% that the duty budget allows.
