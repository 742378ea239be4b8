# Trim steps spread by finger mismatch

With eight fixed mismatch seeds, the buffer bench found trim steps from 0.3% to 2.2% of the period at typical and from 0.6% to 2.6% at slow, and the largest step at a seed's crossing was 3.0% (slow, code 7 at 48.0%, code 8 at 51.0%). That seed ended the search at 48.05%, just inside the 48 to 52% limit. Without mismatch the steps at slow were already 1.2% to 2.0%.

Each trim unit was one fin at 5 uA, and the 15 mV threshold offset of one fin moves its current by about a third. At a carry the errors of all the binary fingers add up, so a step could lose or gain most of a unit. The steps were large because the code's units were a large share of the current on each side of the ramp, and the skew that one unit adds falls with the square of that current.

Every current source of the ramp now has a source resistor that drops about 0.15 V, and the two bias diodes that set the units have the same drop. The fixed parts grew from 15 to 27 units on the pull-down and from 12 to 22 on the pull-up. In the buffer bench runs of 2026-12-22, the steps of the seed that runs all 16 codes lie between 0.75% and 1.45% at typical, 0.77% and 1.64% at slow and 0.70% and 1.34% at fast, and every seed ends within 49.6% to 50.6%. The two converters and the gate draw 0.40 mW at typical.
