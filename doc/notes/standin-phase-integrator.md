# Behavioural oscillator: operating point ran away

The first behavioural oscillator integrated its frequency as a current into a 1 F capacitor. The closed-loop deck's operating point failed at once.

At DC the capacitor is open, so the 4.75 GA of "frequency current" flowed into the 1 TOhm leak and asked for 10^21 V.

The stand-in now uses the XSPICE sine model, a voltage-controlled sine source with a piecewise-linear frequency table, and forms the complementary output from it.
