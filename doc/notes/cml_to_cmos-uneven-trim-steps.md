# Uneven trim steps from switched finger nodes

The first trim stage put one edge switch at the ramp and hung the binary mirror fingers below it, each finger behind its own bit switch. The trim sweep (benches/cml_trim.sp, typical) was monotonic but uneven: steps alternated between about 0.7% and 1.3%, and the step at the major carry (code 7 to 8) was 0.4%.

Between edges the mirrors discharge the common sink node to ground, and at each edge the ramp recharges it together with every finger node whose bit is on. Each finger node carries the same 0.15 fF wire load whatever its weight, so the 1-unit finger brought far more charge per unit than the 8-unit finger, and the step depended on which bits changed. Proportional switch widths halved the error but did not remove it. Moving the bit switches to the rail side of each finger also failed, because the idle finger nodes then floated and drifted.

The fingers now hang from the ramp with their bit switches and the edge switch at the rail side, so the capacitance seen by the ramp does not change with the code. Steps at typical are now 0.88% to 1.57%, the largest at the two ends of the range.
