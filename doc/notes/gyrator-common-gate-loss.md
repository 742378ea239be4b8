# Gyrator cell: no negative resistance with a common-gate input

The first cell put the inductor node at the source of a common-gate transistor, with a common-source transistor returning the current and the feedback resistor between them. An AC bench of one cell never showed a negative real part at its resonance, whatever the feedback resistor (10 kOhm to 1.6 MOhm).

The common-gate source presents its own transconductance (about 250 uS) in parallel with the tank, and the Miller feedthrough of the common-source transistor's gate-drain capacitance adds more loss. The negative conductance that the feedback resistor creates was smaller than both.

The cell now uses a common-source transistor driven from the inductor node and a source follower that returns the current, with the feedback resistor in the follower's gate. Its input has no parallel transconductance, and the same AC bench shows a negative conductance of 200 to 400 uS at resonance.
