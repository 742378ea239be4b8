# Oscillator benches: the start-up kick disturbed the cell's bias

The oscillator decks started the pair with .ic on both node1s (0.5 and 0.4 V). With the cascoded cell, a run at typical in band 8 (schematic) still moved by 1% between 2 and 8 ns, the slow corner's band 15 took 4 ns to reach its full swing, and band 0 at the fast corner had no clock for 3 ns. At 125 C and 0.735 V, band 0 gave no clock for 4 ns at vctrl 0.15 V.

.ic fixes node1 while the operating point is solved, so every node behind a coupling capacitor or a large resistor (node2, the cascode gate, the varactor taps, load_bias) starts from a level that belongs to the forced node1. Those nodes then settle with time constants of 10 to 90 ns.

The decks now solve the true operating point and start the pair with a current pulse of 200 uA for 40 ps between outp and outn, repeated at each band change. The same runs reach full swing within 1.5 ns, and the frequency moves by less than 0.1% after 2 ns at typical. Other decks that start this oscillator with .ic on node1 can see the same slow start.
