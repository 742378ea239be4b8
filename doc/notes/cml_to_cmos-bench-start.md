# Output path runs settling from a forced oscillator start

The buffer bench started the oscillator with .ic on both node1s (0.5 and 0.4 V) and read its first code after 5 ns. A 20 ns scratch run of seed 11 held at code 8 (typical, schematic, 2026-12-22) read 51.76% at 4 ns, 51.51% at 10 ns and 51.46% at 17 ns, still falling. The first codes of every run read high, by up to 0.3%, and the codes of the 16-code run were read at different points of that settling.

The cause is the one found in the oscillator benches. .ic holds node1 while the operating point is solved, so the nodes behind coupling capacitors and large resistors start from levels that belong to the forced node1 and settle over tens of ns.

The path runs now solve the true operating point and start the pair with the oscillator benches' differential kick of 200 uA for 40 ps. The same scratch run then reads between 51.24% and 51.33% from 1 ns to 13 ns, so the first code is read after 1 ns of start-up instead of 5 ns.
