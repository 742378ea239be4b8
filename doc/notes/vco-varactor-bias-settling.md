# VCO: varactor gates took tens of nanoseconds to follow a vctrl step

With the varactor groups first coupled to x through 240 fF and 180 fF and biased through 150 kOhm and a 600 kOhm divider, the tuning bench at the slow corner (schematic) read band 1 at 0.15 V as 3.03 GHz right after band 0 at 0.55 V, where band 1 settles at 2.90 GHz, and band 9 read above band 10. The slope ratio came out at 3.5.

A varactor's channel sits on vctrl, so a step of vctrl pulls the coupled gate along by the ratio of the varactor to its coupling capacitor, about 15% here. The gate then returns to its bias through the resistor with a time constant of 45 ns for the top group and 130 ns for the tapped one. Until it does, the varactor sees only part of the step. In the loop the same lag would lower the oscillator's gain above a few MHz, close to the loop bandwidth.

The coupling capacitors are now 1 pF and 750 fF on x and 300 fF on node2, and the gates are biased through 40 kOhm and dividers of about 40 and 80 kOhm. A gate now follows vctrl by under 5% and returns with a time constant of 25 to 40 ns, and the resistors take under 2% of the cell's negative conductance. With a 20 kOhm gate resistor the same band step read within 0.5% of the settled frequency after 1 ns. The resistor is 40 kOhm in the end, because 20 kOhm took too much negative resistance from the low bands when hot. The benches wait 1 ns after a band step or a control step of more than 0.15 V.
