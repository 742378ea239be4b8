# Duty detector: operating point lost with the comparator at its trip point

At slow and -40 C (seed 11) and at fast with the passives at 1.15 (seed 97), two crossings of the specification's ranges, the buffer bench stopped because ngspice found no operating point. ngspice named the bias block's node xbias.vref, but that is only the first node of the deck. Every node voltage was NaN when those runs stopped.

## Cause

The fault is in the duty detector. While det_zero is high, both comparator inputs are reset to the clkb average, so the comparator's first and second stages sit at their trip points, where the gain of the chain is very high. A threshold offset of a millivolt on one input device then decides where the second stage settles, and some seeds leave it between its two levels. Newton's iteration loses the operating point there. The .nodeset on the bias loops, which mended the pump bench, does not reach this node.

## Fix

A pull-up (N30, one rvt fin, gate on zero_b) now holds the second stage at the supply while det_zero is high, as N23 does while the detector is off. The comparator then has one defined state through the auto-zero phase, and the decision follows the release of det_zero. The buffer bench starts every output path run in the auto-zero phase and releases det_zero at 0.5 ns, as the logic starts its trim with auto-zero. Before this, the path runs held det_zero low from the start, and the comparator's inputs floated on their storage capacitors.

A run whose operating point still fails goes again with .ic holding the second stage at the supply. This is now the state that the circuit itself holds at that time, so the .ic only guides ngspice to it.

## Evidence

The runs below were made from the buffer bench's own decks with ngspice, on the schematic, outside signoff.

| Deck | Corner | Operating point found, before | After |
|---|---|---|---|
| detector, 9 runs | slow, -40 C | 8 of 9 (seed 11 lost) | 9 of 9 |
| output path, first 3 ps | slow, -40 C, passives 0.85 | 9 of 9 | 7 of 9, 9 of 9 with the .ic |
| output path, first 3 ps | slow, -40 C | not run | 9 of 9 |
| output path, first 3 ps | fast, passives 1.15 | not run | 9 of 9 |

The path deck of the whole output path (oscillator, two converters, prescaler, detector and gate) reports singular matrices at several blocks when its operating point fails (varactors, the converter's gate_n, the detector's second stage), so a single added device can move it from one seed to another. The .ic fallback is kept for that reason.

In the buffer bench at 43221fe (signoff sim, schematic), slow at -40 C and fast with the passives at 1.15 ran through with no lost operating point, and every detector run found its operating point at the first attempt at every corner and crossing that was run. At slow and -40 C with the passives at 0.85, the path runs of seed 23 lost the operating point, found it with the .ic, and then lost the time step at its start with KLU, so they ran with the sparse solver.

The detector's figures did not move with the pull-up. At typical the threshold without mismatch was 50.502 % after auto-zero and 50.513 % at the end of the search, against 50.503 % and 50.514 % before, and the supply current stayed at 14.95 µA on and 16 nA off (buffer bench, typical, schematic, before at 758f4cd and after at d8c66d8). The buffer bench's results at every corner and crossing are in the sign-off runs listed with the results table.

## Rescue still needed at slow, -40 C and passives 0.85

With the pull-up in place, seed 23's path run at slow, -40 C and passives 0.85 still found no operating point, and found it with the .ic on the second stage (`signoff sim` of the buffer bench at 93f7d32 with `--at temp=-40 --at rscale=0.85 --at cscale=0.85`, schematic). The same deck was then solved for its operating point alone, by ngspice outside signoff:

| Change to seed 23's path deck | Operating point |
|---|---|
| none | lost |
| .ic on the detector's second stage | found, second stage 0.665 V, first stage 0.392 V |
| .ic on the detector's first stage | found |
| detector removed | found |
| rshunt of 10 GOhm instead of 1 GOhm | found, second stage 0.635 V, first stage 0.392 V |
| .nodeset on det_zero and zero_b | lost |
| .ic on vmid or on the bias block's vref | lost |
| .ic on both comparator inputs | lost |
| a 1-fin switch from the first stage to the mirror during auto-zero | lost |

The pull-up does what it should. In every solution found, the second stage sits high and the first stage at its balance point, the state that the circuit holds during auto-zero. What fails is Newton's search on the whole deck. It depends on where a node is pinned and on the shunt resistance, and holding the first stage as well does not cure it, so the detector's circuit is not changed for it. The .ic rescue stays in the single retry path that the buffer and model benches share, and it runs only when an operating point is lost.

At d1c84c1, whose path runs start with the ramp bias fast start, the same setting found every operating point without the rescue and met every buffer row (duty 50.59 % trimmed, confirm_errors 0), which shows again how little it takes to move a lost operating point.
