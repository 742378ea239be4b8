# Bias: the constant-gm amplifier lost its gain when hot

The first constant-gm core drove the gates of its two PMOS feeds straight from the error amplifier's output. In operating points of the bias alone (schematic, all process corners at -40, 25 and 125 C and 0.665 to 0.735 V), gm·Rgm of the core's unit device held within 2% at 25 C and below, but at 125 C it fell to 0.92 to 1.06 against 1.15 to 1.19 elsewhere, and the wide device's drain sat 70 to 90 mV below the unit's.

When hot, the amplifier's tail fell to 0.37 to 0.39 V, because the rvt input devices need less gate-source voltage, while the feed gates still had to sit at 0.33 to 0.39 V. The input device on the output side was left with 40 mV or less across it and the amplifier's gain collapsed.

The amplifier now drives an 8-fin slvt NMOS, which pulls the feeds' gate line down through a PMOS diode of the feeds' size. Its output then rests near 0.28 V at every corner. The same operating points give gm·Rgm between 1.15 and 1.21 over all 27 points, and the wide device's drain within 5 mV of the unit's.
