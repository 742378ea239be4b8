# Clock gate: no operating point in decks that tie clk_en high

Every deck with the clock gate used to set `.ic` on three of its nodes (second_q, enable and first_precharge), because the gate stores its state on dynamic nodes. Those lines are gone. The gate now holds its nodes statically while clk_en is low and while the clock stands high or low, so a deck that starts with clk_en low finds its operating point without them.

A deck that ties clk_en high still starts the gate open, with the clock standing at whatever level the converter's output rests at. The first flip-flop then has no DC state, and the converter's output can rest between the rails, where none of the timers holds. ngspice then fails to find an operating point in some decks, although the same decks converge at once with clk_en low at the operating point.

| Deck, clk_en tied high, no `.ic` on the gate | typical | slow | fast |
|---|---|---|---|
| loop bench's transistor deck (band 8, N = 19, vctrl 0.35 V) | converges | converges | converges |
| edge noise bench's output deck | converges | converges | fails |
| buffer bench's path deck | not run | fails | not run |

The loop and edge noise rows come from a script outside the repository that built each bench's deck and ran only its operating point and the first 8 ps, on the gate at commit 6d162b5 (schematic). The buffer row comes from `signoff sim signoff/okegyratorsynth.toml buffer --corner slow` at the same commit, where the path deck of seed 11 found no operating point, nor did its retries with the comparator held and with the sparse solver. On an earlier form of the fix the same bench failed on seed 53 instead. In every failing case the same deck converged once clk_en came from a source that is low at the operating point and rises at 0.12 ns, which opens the gate within about 0.8 ns.

With that change made to the path deck by a wrapper outside the repository, the buffer bench at slow met every row: duty after trim 50.466 % and untrimmed 45.818 % with the CI seeds (511.8 CPU seconds), which are the figures of the CI run at e662f51, and 49.047 % and 54.019 % with the seeds 101, 103, 107, 109, 113, 127, 131 and 137 (544.8 CPU seconds, worst seed 137, confirm_errors 0).

The edge noise bench's output deck and the buffer bench's path deck now raise clk_en that way, from a kit inverter whose input falls at 0.1 ns, with a wire load on the enable like the other nets between blocks. The gate opens long before the first trim code is read at 6 ns. The loop bench's transistor deck still ties clk_en high, and its operating point converged at the three corners in the check above.
