# Detector runs stopping at a decision

The buffer bench's runs of the detector alone, on steady averages with a largest step of 50 ps or 100 ps, stopped with "timestep too small" at the auto-zero release or at a comparator decision. At fast about half of the seeds stopped, and a few at typical. The node that ngspice named changed from run to run (xbias.vref, vbn, xdetector.clk_filter), and so did the operating point at fast for one seed. Trap and gear failed alike.

No cause was found in the circuit. The waveforms just before a stop show a clean decision with no ringing, a 1 fF load on the decision nodes did not help, and the same run passes with another solver, a shorter step or a slightly different tolerance. The step is cut to below 1e-22 s, which points to the device model's evaluation at that time point rather than to a real fast event.

The bench reruns such a run with the sparse solver, then a 20 ps or 10 ps largest step, then 1 GOhm shunts to ground, and says so in its log. The threshold of a seed that passes at both 50 ps and 20 ps differs by 0.001%.

The runs still stop this way after the bench began solving the operating point with det_zero high (2026-12-22). At fast, five of the eight seeds and the nominal run stopped, and the nominal run needed the 20 ps step. In a rerun of a seed that stopped 0.4 ns after det_zero fell, xbias.vref held at 0.245 V to within 0.1 mV up to the stop, while the comparator's second stage was switching and det_zero rang by about 1 mV from step to step, so the named node is not where the run goes wrong. A 10 fF capacitor on xbias.vref in a scratch copy of the bias, and the options xmu=0.4, trtol=3, vntol=1e-5, gmin=1e-11, reltol=5e-4, abstol=1e-11 and itl4=100, each left at least two of three failing fast seeds failing.
