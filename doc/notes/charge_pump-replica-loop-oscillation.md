# Charge pump: replica loop oscillated

With the two-stage replica amplifier and a 200 fF Miller capacitor, a 10 mV step of vctrl in a stability testbench at typical (schematic) set the replica node into a steady oscillation of about 100 mV at 140 MHz. An AC loop-gain run through a break at pgate crossed unity near 8 GHz with the phase well past -180 degrees.

The replica node is the junction of two current sources, so it adds a gain of about 30 from pgate to the amplifier input on top of the amplifier's own gain. A Miller capacitor sized for the amplifier alone left the loop an order of magnitude too fast, and a nulling resistor made it worse by flattening the high-frequency gain.

A series Rlag (3 kohm) and Clag (2 pF) from the replica node to vss cut the replica gain to about 1.5 above 27 MHz, with no effect at DC. With Ccomp = 600 fF and Rcomp = 4.5 kohm the loop gain crosses unity between 9 and 180 MHz with at least 48 degrees of phase margin and 12 dB of gain margin, at 0.15, 0.35 and 0.55 V and all five corners. The price is a slow tail of about 100 ns after a large vctrl step.
