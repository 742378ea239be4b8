# Buffer bench: operating point lost with the comparator at its trip point

At slow and -40 C (seed 11) and at fast with the passives at 1.15 (seed 97), two crossings of the specification's ranges, the buffer bench stopped because ngspice found no operating point after every solver that the bench retries. ngspice named the bias block's node xbias.vref. Later runs showed the same failure for seed 23 at slow, -40 C with the passives at 0.85.

The named node is only the first node of the deck. Every node voltage was NaN when those runs stopped. The fault is in the duty detector. With det_zero high the comparator's two inputs are shorted together, and in the output path runs the .ic sets both averages to the same level. The comparator's stages then sit close to their trip points, where the gain of the chain is very high. A scratch sweep of the threshold offset of N16 alone, in the detector deck at slow and -40 C (operating point only, 2026-12-22, schematic), found the operating point at -2, -1, -0.5, 0, 2, 4 and 8 mV. It failed at 0.5, 1, 1.28 and 1.5 mV, where the second stage lay between its two levels, and also at -4 mV. Seed 11 gives N16 an offset of 1.28 mV, and that offset alone was enough to lose the operating point.

The .nodeset on the bias loops, which mended the pump bench, does not help here. In scratch runs of the detector deck (first attempt only, 9 runs each at typical, at slow and -40 C, at fast with the passives at 1.15 and at fast), the operating point failed in 2 of the 36 runs without the nodeset and in 4 of the 36 with it, at other seeds. The output path deck of seed 23 at slow, -40 C with the passives at 0.85 failed with and without it.

A run whose operating point fails now goes again, at the same solver step, with .ic holding the comparator's second stage at the supply while the operating point is solved. This is the state that the stage takes while the detector is off. No figure depends on the comparator's state at the start, because the sweeps read the converter's waveforms and the detector runs read duty_hi only after the auto-zero phase. Every later retry of that run keeps the hold. The hold is not used from the start, because in the detector deck it added time step collapses within the first 0.3 ns of the run, in 5 of the 36 scratch runs. With the hold, all nine seeds of the output path deck at slow, -40 C with the passives at 0.85 ran through 7 ns.

With the hold, the buffer bench ran through at both crossings and at slow, -40 C with the passives at 0.85. The runs were `signoff sim signoff/okegyratorsynth.toml buffer --corner slow --at temp=-40 -j 1` and `signoff sim signoff/okegyratorsynth.toml buffer --corner fast --at cscale=1.15 --at rscale=1.15 -j 1` of 2026-12-22, on the schematic, with the oscillator's frequency corrected for each seed as described in the note on the output path's frequency. The hold came in for one detector run at slow and -40 C, for one detector run and one output path run at slow, -40 C with the passives at 0.85, and for one detector run and two output path runs at fast with the passives at 1.15.

| Run | duty_cycle | duty_untrimmed | confirm_errors |
|---|---|---|---|
| slow, -40 C | 49.25 % | 47.42 % | 0 |
| fast, passives 1.15 | 49.46 % | 53.07 % | 0 |
| slow, -40 C, passives 0.85 | 49.40 % | 47.66 % | 0 |

The hold does not touch the time step collapses of the detector runs, which the bench retries with other solvers. In the same runs 4, 5 and 6 of the 9 detector runs needed such a retry. At fast with the passives at 1.15 and at slow, -40 C with the passives at 0.85, the runs before the change needed one in 5 and 6 of the 9.
