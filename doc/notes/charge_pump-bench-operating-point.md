# Pump bench: the bias block's operating point lost at fast

In the CI run of 2026-12-22 at 4370b41 the pump bench stopped at the fast corner: the lock run at vctrl = 0.55 V found no operating point for one mismatch seed ("trouble with node vdd"), after the bias core had grown to four times its fins. The same seed alone passed in one rerun and failed in another, so the failure depends on the solver's starting point rather than on the circuit.

The lock decks now carry the same .nodeset on the bias loops as the oscillator decks, and a lock run that fails is run again with each seed on its own. With the nodeset alone, the two failing seeds passed in decks of their own, and the bench met every pump row at the three corners (signoff sim of 2026-12-22 at e041dc1, schematic). No whole CI run has checked it yet.

With the pump current 5 % higher, the match run, which holds both switches on and reads each seed's currents at three operating points, lost the same operating point at fast with doubled wire loads (make wires of 2026-12-22 at b36e658, "trouble with node xhigh.n_m0_d"). The match and hold decks now carry the same .nodeset.
