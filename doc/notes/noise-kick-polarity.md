# Noise bench: kicks of one sign pumped the cell's slow nodes

The first sensitivity run kicked outp with 30 charges of +0.5 fC. The edge shift per femtocoulomb averaged +0.43 ps over the cycle, and the kick phases covered only 0.12 to 0.71 of it. A steady current into outp, stepped in the same run, moved the frequency by about 7 times less than that average predicts. Each kick left a small frequency offset that had not settled when the next one came, so the offsets of same-sign kicks added up. They carried the later kicks' phases along and made the slow part of the sensitivity look large.

The kicks now alternate in sign. A run of 2026-12-22 at typical (schematic, before the tank capacitor was enlarged) covered 0.13 to 0.97 of the cycle, and the average of the kicked sensitivity (+0.049 ps per fC) agreed with the steady-current sensitivity (+0.050 ps per fC) within 1 %. With the final tank the two read +0.047 and +0.082 ps per fC. The bench uses the steady one for noise at the offset frequency, since it includes the slow nodes' response, and the kicked one, less its average, for noise near the carrier.
