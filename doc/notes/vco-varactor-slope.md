# VCO: tuning slope varied by up to 2.5 within a band

The first varactors sat at node1 for the lower half of the control range and at node2 for the upper half. The tuning bench (typical, schematic) gave a ratio of largest to smallest slope between 1.33 and 2.51 over the bands, with a dip between 0.35 and 0.45 V.

Each varactor's capacitance changes over about 0.15 V around the point where it inverts. The two varactors inverted near 0.19 V and 0.47 V, which left a gap in the middle, and a varactor at node2 moves the frequency more in the low bands, where the feedback resistance is high, than one at node1, so the curve changed shape from band to band.

The varactors are now groups of five. Four flavours (sram, rvt, lvt and slvt) with their gates at the supply invert near 0.27, 0.34, 0.41 and 0.47 V, and an slvt varactor whose gate is biased at 0.55 of the supply inverts near 0.15 V. The main group hangs on the tank node x through coupling capacitors, where it acts alike in every band, and a small one sits on node2. The tuning bench now gives a worst slope ratio of 1.13 at typical, 1.30 at the slow corner and 1.37 at the fast corner. The gates at the supply move the curve with the supply, so at 0.665 V and -40 C, a crossing of the specification's ranges, the top of the curve flattens and the ratio reaches 1.90.

Three attempts to bring that crossing under 1.4 moved fins from the sram to the slvt varactor of the group on x, which flattens the top of the curve less when cold. With slvt at 90 and sram at 45 fins the slow and cold ratio was 1.66 and the fast corner's 1.42, with slvt 120 and sram 30 it was 1.49 and 1.46, and with slvt 150, sram 20 and rvt 50 it was 1.34 and 1.60. Each traded the cold crossing against the fast corner, so the group was kept as it was. After the load-gate change of the gyrator cell the crossing gives 1.91 (tuning bench at slow and -40 C, 2026-12-22, schematic), and the row stays listed as out of reach.
