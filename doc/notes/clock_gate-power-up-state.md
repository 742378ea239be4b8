# Clock gate: clk_out held high from a stored state

The gate had no reset. Its two TSPC flip-flops and its latch keep their state on dynamic nodes. Started with its stored state open, clk_en low and the converter's output resting high, it held clk_out high for as long as the clock stood still and let go only at the first clock edges. With the clock resting low it passed up to two pulses once the clock started. The same nodes have no DC path while the clock stands, so every deck with the gate carried `.ic` lines on three of them. Without those lines the gate bench found no operating point at typical.

## Fix

Timers in the gate now hold every node that it stores on through a static path while the clock or clk_en stands still.

| Timer | Runs while | Delay, typical (slow, fast) | Holds |
|---|---|---|---|
| clk_en timer | clk_en is low | about 3.5 ns (about 5 ns, 2.6 ns) | both flip-flops and the latch, closed |
| clock-high timer | the clock is high | 1.4 ns (1.8 ns, 1.1 ns) | the second flip-flop and the latch, closed |
| clock-low timer | the clock is low | as the clock-high timer | second_q low, and through it the latch |

A clear that acted as soon as clk_en fell would cut a clock pulse short whenever clk_en fell in a high phase. Every delay is therefore longer than the synchroniser's own closing (three periods, 1.2 ns at the lowest band) and than the longest half-period (0.2 ns), so no timer acts on a running clock. clk_en rising ends the clk_en timer's hold through a NAND within two gate delays. The clock-high timer lets go within about 20 ps of a falling edge, a whole low phase before the second flip-flop samples. The clock-low timer holds only second_q, which the latch passes no earlier than the next low phase. The opening therefore still takes two synchroniser edges and happens in a clock low phase. The clock timers leave the first flip-flop alone, because they would fight clk_en there.

The timers use ideal resistors and capacitors that follow rscale and cscale: 500 kOhm with 10 fF for clk_en, and 750 kOhm with 2 fF for each clock level. The clock timers hang on the gate's internal clock inverters, so the load on clk is unchanged. Every added transistor is a single-fin LVT device, except the 2-fin reset of the clk_en timer's capacitor, which empties it in about 0.1 ns so that every opening restarts the full delay. The added devices follow the original ones in the netlist, so the mismatch benches give the original devices the same offsets as before.

With the clock standing high and clk_en high, the gate now closes after the clock-high delay and opens again two edges after the clock restarts. Those pulses are lost, and no runt is made. With clk_en high and the clock standing low, the first flip-flop still has no DC state, and neither has the gate when the converter's output rests between the rails. A deck should therefore start with clk_en low, as the logic does, and raise it after the operating point.

## Results

Gate bench, schematic, `signoff sim signoff/okegyratorsynth.toml gate --corner CORNER`, on the circuit before the fix (commit 52c1daf) and after it (commit 6d162b5). The first rows are the bench as it was. The second rows are the new bench on the old circuit, with the old `.ic` lines kept in its toggle deck, because that deck finds no operating point on the old circuit without them. The new bench also runs a clock stalled with the gate open (runt and missing pulses), and prints early_pulses and gate_delay_ps.

| Circuit and bench | Corner | runt_pulses | closed_pulses | missing_pulses | early_pulses | gate_duty_shift_pct | gate_delay_ps | bench cpu seconds |
|---|---|---|---|---|---|---|---|---|
| old, old bench | typical | 0 | 0 | 0 | | -0.0066 | 13.54 | 16.8 |
| old, old bench | slow | 0 | 0 | 0 | | -0.0129 | 18.52 | 17.1 |
| old, old bench | fast | 0 | 0 | 0 | | -0.0261 | 10.49 | 30.0 |
| old, new bench | typical | 0 | 16 | 0 | 0 | -0.0066 | 13.54 | 31.8 |
| old, new bench | slow | 0 | 15 | 0 | 0 | -0.0129 | 18.52 | 28.2 |
| old, new bench | fast | 0 | 17 | 0 | 0 | -0.0261 | 10.49 | 42.6 |
| new, new bench | typical | 0 | 0 | 0 | 0 | -0.0067 | 13.54 | 42.3 |
| new, new bench | slow | 0 | 0 | 0 | 0 | -0.0130 | 18.52 | 41.2 |
| new, new bench | fast | 0 | 0 | 0 | 0 | -0.0261 | 10.49 | 59.0 |

The delay of the old bench's rows was read afterwards from their own waveforms. The duty shift and the delay do not move with the fix, because the added devices load only the gate's internal late clock and its storage nodes.

The stored-state runs start the gate alone from each state that its dynamic nodes can hold, with clk_en low. A kit inverter pair drives the clock in place of the converter, so that its rest level can be set. The state under test is set by `.ic` at the operating point only, and nothing else in those decks sets an initial condition. clk_out is counted from time zero. Every rise through 20% of the supply counts, and so does a clk_out still above 20% when the clock starts to run. The same count runs on a gate that is opened, then has its clock stopped high or low for 8 ns with clk_en dropped. All of these counts add to closed_pulses.

| Stored state, clk_en low | old circuit (typical, slow, fast) | new circuit |
|---|---|---|
| synchroniser set, latch open, clock resting high | 3, 3, 3 | 0 |
| synchroniser set, latch closed, clock resting high | 2, 2, 2 | 0 |
| synchroniser cleared, latch open, clock resting high | 1, 1, 1 | 0 |
| synchroniser cleared, latch closed, clock resting high | 0, 0, 0 | 0 |
| synchroniser set, latch open, clock resting low | 2, 2, 2 | 0 |
| synchroniser set, latch closed, clock resting low | 2, 2, 2 | 0 |
| synchroniser cleared, latch open, clock resting low | 0, 0, 0 | 0 |
| synchroniser cleared, latch closed, clock resting low | 0, 0, 0 | 0 |
| gate opened, clock stopped high, clk_en dropped | 3, 2, 3 | 0 |
| gate opened, clock stopped low, clk_en dropped | 2, 2, 2 | 0 |
| toggle deck from time zero to the first opening | 1, 1, 2 | 0 |

On the old circuit, clk_out stayed high for the whole 8 ns stop and fell only at the first clock edge after it. On the new circuit it falls 1.3 ns (typical), 1.7 ns (slow) and 1.0 ns (fast) after clk_en, which is the clock-high delay less the 0.1 ns between the stop and clk_en falling. With the clock standing and clk_en rising, the first pulse comes on the third clock edge at every corner (early_pulses 0).
