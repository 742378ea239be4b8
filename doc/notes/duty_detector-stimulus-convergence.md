# Detector bench failing at -40 C

The detector bench failed at the slow-cold and fast corners: the operating point did not converge ("trouble with node vbn"), and without initial conditions the transient stopped at 55 ps on the branch of the clock source. Starting from uic ran, but each time point took four to five times longer.

The programmed-duty clock came from behavioural sources with tanh(200 x) edges of about 0.2 ps, driving the stimulus inverters directly. At -40 C that step was too stiff for the solver. A first version also gave the triangle a pulse width of 0, which ngspice treats as unset, so the clock ran at about 74% duty.

The behavioural edges are now tanh(50 x), about 1 ps, and each reaches its inverter through 1 kOhm. The triangle has a pulse width of 0.1 ps. The bench starts from an operating point with the averages set by .ic and runs at every corner.
