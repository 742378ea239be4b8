# Oscillator: band steps downward stop the pair for several nanoseconds

A deck that stepped the band code within one run (typical, schematic) read every band within 0.1% of its own run when the code rose one step at a time. Steps downward failed. From band 15 to band 8 the frequency read 3% low, and from 15 to 0 the swing fell from 170 mV to under 1 mV and came back only 7 ns later. At 125 C and 0.665 V even the rising carries (3 to 4, 11 to 12) read up to 2% off with 0.4 ns of settling.

When a band bit turns off, the common-source fingers lose current faster than the loads, whose gates follow node1 through the common-mode feedback with a time constant of about 10 ns. node1 rises by up to 0.2 V, the coupling capacitor carries the step onto node2, which went 0.17 V above the supply, and the pair stops until node2 recovers through its 500 kOhm level resistor.

The drift bench therefore steps the code upward only, kicks the pair at each band change and waits 1 ns after each step, which reads each band within 0.2% of its settled frequency. A step that still loses its swing is run again alone. The tuning bench runs each band on its own. The band search in the logic waits 16 ns after each trial code before it counts, which covers the recovery seen here, but a count that starts sooner can read low after a downward step.
