# Gyrator cell: reference noise through the follower's mirror

The first noise bench run at typical (2026-12-22, schematic, band 7 at 4.5 GHz) put the free-running phase noise at about -70 dBc/Hz at 1 MHz and the oscillator's share of the jitter at 6.7 ps, against 2.1 ps in the budget. Most of it was white noise near the oscillation frequency from the follower sink's mirror: its diode (8 fins) and feed (10 fins) drive the 212-fin sink, so their noise current reaches x multiplied by 26. The bias block's noise followed the same path through ivco_ref, and the tail mirror (1:3) added a smaller part.

Each cell now has a 10 kOhm and 2 pF filter between each mirror diode and the gates it drives (tail_gate and follow_gate). Above its 8 MHz corner the filter removes the reference's noise. Its own resistor noise matters only at offsets inside the loop bandwidth, where the loop takes it out. The rerun gave -75.5 dBc/Hz at 1 MHz and 3.1 ps for the oscillator.

With the follower's gate held quiet at the oscillation frequency, the sink no longer follows x through its gate-drain capacitance, and the cell's resonance rose by 6.7 % in every band (gyrator bench, typical). The tail filter alone moved it by 0.5 %. That would have left band 0 at vmid less than 1 % below 4.00 GHz at the fast corner, so the fixed tank capacitor at x went from 200 to 280 fins. At fast, 125 C and 0.665 V, a crossing of the specification's ranges, band 0 at vmid then still reached 0.5 % short of the band search's target (tuning bench, 2026-12-22, schematic), so the capacitor went to 340 fins, which gave 2.3 % there and 4.2 % for search_top at slow. The larger capacitor lowered Kvco/f, and the pump reference went from 27 to 24 fins to keep the loop bandwidth in its window.
