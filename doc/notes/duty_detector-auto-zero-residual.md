# Offset left after auto-zero

The first auto-zeroed detector stored the output of a preamplifier with an 8-fin pair and 55 kOhm loads (a gain of about 7) on the series capacitors ahead of the comparator. What the storage leaves is the comparator's own offset divided by that gain. A sensitivity run at slow (10 mV on one device at a time, scaled to 15 mV/sqrt(nfin)) put the residual at 0.116% of duty (sigma), and one seed of eight came to 0.17%, close to the 0.2% that the duty budget allows.

The comparator's PMOS mirror (0.06% a device) and its input pair (0.04% a device) made most of it. The second stage's 1-fin load and the tail added 0.02% and 0.01%.

The mirror and the second stage now have 20 kOhm source resistors, which lower the mirror's transconductance against the input pair's. The preamplifier's loads are 75 kOhm (a 0.38 V drop and a gain of about 11) and its pair is 16 fins, so that its own stored offset times the gain stays within its output range at fast. The second-stage load is 2 fins at 80 nm. The sensitivity run now gives 0.063% at slow. In the first buffer bench runs of 2026-12-22 the eight seeds left at most 0.09% at typical, 0.14% at slow and 0.07% at fast, and the threshold moved by 0.013% over 1 us at slow. The bench now takes the stored state from an operating point solved with det_zero high and measures the drift over the 640 ns of the search. Its later runs of the same day give 0.095% at typical, 0.150% at slow and 0.071% at fast, and a drift of 0.025% at slow. Scratch runs of the same detector deck gave at most 0.14% fast and hot at 0.665 V (drift -0.005%) and 0.08% slow and cold (drift 0.014%).
