# Benches: the stock ngspice runs five times slower

An oscillator run that took 1.9 s in the development build of ngspice took 9.2 s in the stock build that CI uses, which put the closed-loop run near 40 minutes a corner.

Nearly all of the time goes into evaluating the BSIM-CMG devices, and the runs took a fixed 2 ps step.

The benches now use the KLU solver (30 % faster) and a 4 ps step, which moves a 4.9 GHz oscillator by 0.1 % against a 2 ps step. Edges still get smaller steps where the truncation error asks for them.
