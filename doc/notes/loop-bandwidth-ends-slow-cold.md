# Loop: bandwidth at the top of the control range below 8 MHz when slow and cold

The model bench on slow transistors at -40 C (ss, 0.665 V, passives at 1.15), a crossing of the specification's ranges, gave bandwidth_ends_low = 5.55 MHz against 8 MHz (signoff sim, 2026-12-22, model fitted to the schematic benches at that point). At the lock points the loop is met, with 9.4 to 10.4 MHz and 63 deg, and so is the bottom of the control range, with 9.9 to 10.2 MHz.

With vctrl at 0.55 V the gain of every picked band (7, 8, 9, 11, 12 and 13) fell to 1.37 to 1.85 GHz/V, against 2.6 to 3.4 GHz/V at the lock points. The pump currents stay between 25 and 28 uA over the range, so the bandwidth follows the gain. This is the flattening of the curve's top that is described in "VCO: tuning slope varied by up to 2.5 within a band". The varactor gates sit at the supply, and at 0.665 V and -40 C the top varactors have inverted before vctrl reaches 0.55 V. The bands' largest over smallest slope is 1.86 to 2.00 in the same run, and the tuning bench gives 1.91 there (slope_ratio_slow_cold, listed as out of reach).

The case is kept as the row bandwidth_ends_low_slow_cold. Three attempts on it are recorded with the row and each reached 7.85 to 7.87 MHz at slow and -40 C while the fast corner went above 16 MHz, so the row stands as out of reach. Meeting it needs a pump current set from the oscillator's measured gain. A higher pump current cannot close it, because the gap is a factor of 1.44 and the largest bandwidth at the ends is already 15.5 MHz at the fast corner against 16 MHz. The three varactor mixes recorded for slope_ratio_slow_cold each traded the cold crossing against the fast corner's slope. The other three crossings meet the row, with 9.19 MHz at slow with the passives at 0.85 as the lowest.
