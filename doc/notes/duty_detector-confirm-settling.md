# Confirming run reading duty_hi before the averages had settled

The confirming run of the buffer bench was shortened to 12 ns at the chosen code and 12 ns at the code above. At typical it then read duty_hi low at code 8 of seed 11, whose seen duty is 51.20% against a threshold of 50.57% (schematic, 2026-12-22).

The detector's averages follow a step of the duty through two RC sections. A scratch rerun of the same deck with the averages saved showed the filtered duty at 60% of the step 12 ns after it, and duty_hi rose 13.5 ns after the step. The bench confirms the seed whose readings lie farthest from its threshold, and that seed still needs about 55% of the step.

The second phase now lasts 20 ns times rscale and cscale. At typical that carries 83% of the step, and the filters' time constants scale in the same way at the other corners. The first phase was set to end 5 ns after det_zero falls, because the run starts with the averages at their measured values. On fast transistors at 125 C and 0.665 V, a crossing of the specification's ranges, the averages took about 6.5 ns to settle after det_zero, and the bench counted one confirm error (buffer bench, 2026-12-22, schematic). The first phase now ends 9 ns after det_zero falls, which removed the error there and at the three corners for about 25 CPU-seconds more a run.
