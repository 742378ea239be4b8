# Gyrator cell: tuning curves depended on the sweep direction

At the slow corner with the passives at 0.85 (schematic), the tuning bench's curves of the bands swept downward came out up to 1.6% above those swept upward, and two bands read 4% high right after a band step. The slope ratio of that run was 4.0.

The common-mode feedback sets the loads' gates through Rcommon, then 250 kOhm, against the gate capacitance of two 260-fin loads, a time constant of about 10 ns. After each step of vctrl or band the swing and the mean current of node1 change, and the loads took several of the bench's windows to follow, so every reading lagged behind its step.

With Rcommon at 50 kOhm, a run of band 9 at the same corner swept up and then down gave directions that differ by at most 0.5%, against 1.6% before. That value also took a third of the start-up growth rate away, and band 0 at 0.55 V then stopped at the same corner (AC growth rate -0.24 per ns). Rcommon is now 150 kOhm, and the tuning bench runs each band from its own operating point with vctrl rising, so that every reading lags by about the same amount and the slopes keep their shape.
