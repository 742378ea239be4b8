# Gyrator cell: bypass switches as large as their segments

With the feedback bank between node1 and the coupling capacitor, its nodes sat at node1's level, about 0.4 V. The band bits' bypass PMOS switches then had only 0.4 V of gate drive. An AC bench of band 15 (typical, schematic) gave a resonance of 6.47 GHz with the switches and 8.80 GHz with the same bank shorted by 1 Ohm, so the closed switches still added several kOhm to the feedback path. Their resistance also moves with temperature and process, unlike the ideal segments, and made the bits' weights uneven.

The coupling capacitor now comes first, from node1 to the bank, and the bank runs to node2, which sits at the supply. The switches see the full supply on their gates, and their on-resistance is well below their segments. The segment values were then fitted again to even steps of 3.1 to 3.9% at typical.
