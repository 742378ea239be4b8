# Gyrator cell: threshold offsets split the node1s and stopped the pair

With threshold offsets of 15 mV/sqrt(nfin) on the bias and oscillator transistors (the 8 seeds of the mismatch benches, each instance drawn on its own), the oscillator at the slow corner in band 14 at vctrl 0.326 V (schematic) stopped with 4 of the 8 seeds. Seeds 53 and 97 never started, and seeds 11 and 67 started to about 30 mV of differential swing and decayed below 3 mV within 15 ns. Band 15 behaved the same. At the operating point the two node1s stood 176, 343, 175 and 281 mV apart for these seeds, against 2 to 118 mV for the seeds that kept oscillating.

The two cells share the tail, so their common-source fingers form a differential pair driven by the two x nodes. The load gates sat on one common node, which held the common mode but left the loads as current sources for a DC difference between the cells. The pair's DC gain was then about the same as at the oscillation frequency, about 27 in band 14 at the slow corner (gm1 of 4.2 mS into 6.5 kOhm). Each cell's follower sink is mirrored from an 8-fin diode with a ratio of 26, so the offsets of these few fins move the two x nodes apart. Applying the offsets group by group at the operating point showed that the follower mirrors alone gave 34 of the 36 mV between the x nodes for seed 53 and 345 mV of its node1 split. With such a split the conductance at resonance turned positive in every band (+1.8 to +2.9 mS for seed 53 with the core bias cut to 60% at vmid).

Each load gate now follows its own node1 through Rcommon, and a 2 pF capacitor with a 2 MOhm resistor ties it to the shared load_bias node. The loads are diodes for both modes at DC and current sources at the oscillation frequency. The common mode is set as before. At the same point the largest split is 66 mV (seed 53). With a 500 fF capacitor every band oscillated with every seed at 0.15 V, vmid and 0.55 V and with 60% bias at vmid, at all three corners, in transient runs from a stopped pair, but band 15 at 60% bias on fast transistors at 125 C and 0.665 V kept only 38 mV of swing against 51 mV before the change. The loads' gate-drain capacitance drives their gates, which are no longer a virtual ground for the oscillation. With 2 pF the same point keeps 46 mV, and the tuning curves lie within 0.5% of those before the change. A follower mirror of four times the fins took the split down to 36 mV, but it moved the frequency by 2%, so it was left out.

At that crossing with 60% bias, band 15 still stops with seeds 23 and 97, and before the change it stopped with each of the three seeds tried there (23, 53 and 97). The cell has too little excess gain there for a bias cut and offsets at once.

The tuning bench guards this with mismatch_dead_bands. It solves the pair's operating point for each seed and band with the core bias cut to 60% at vmid and counts the bands without a negative conductance at resonance. It checks the start only, in about a minute a corner. The transient runs above took 32 to 36 CPU-minutes a corner and are not part of the bench.
