# Detector runs stopping at a decision

The buffer bench's runs of the detector alone, on steady averages with a largest step of 50 ps, stopped with "timestep too small" in up to 7 of 9 runs at fast and 4 of 9 at slow and -40 C. They were rerun with another solver, a shorter step or 1 GOhm shunts, which cost about 50 CPU-seconds a corner. The node that ngspice named (xbias.vref, xbias.sense, xdetector.offset_return) is not where the run goes wrong.

## Cause

Every stop came at a comparator decision or just after the release of det_zero, when the output stages switch. The second stage moves slowly, but the three inverters behind it switch in about 20 ps. ngspice took such an edge in a single step of 25 to 50 ps, and the next point then failed to converge down to a step of 1e-22 s. In seed 41 at typical, for example, decision_b fell from 0.60 V to 0.05 V within one accepted 25 ps step, and the run stopped on the following point. In the step before such an edge, the output nodes had risen a few millivolts above the supply through the next stage's gate-drain capacitance.

ngspice's truncation check did not cut the step at the edge, because its charge tolerance (chgtol, 1e-14 C by default) is several times the whole charge on these nodes, which carry a few femtofarads. With chgtol at 1e-19 C the truncation check cut the steps to about 10 ps and no run stopped, and the path runs, with a largest step of 6 ps, never stopped this way.

## Fix

The detector runs now take a largest step of 10 ps. The retries stay in the bench as a fallback, and no detector run needed one at the corners and crossings listed below.

These runs were made from the bench's detector decks, the nominal run and eight seeds each, outside signoff (schematic). The 50 ps row is without the pull-up that holds the second stage during auto-zero, and the others are with it. With the pull-up and 50 ps, 5 of 9 runs still stopped at fast and 4 of 9 at slow and -40 C.

| Largest step | typical | slow | fast | slow, -40 C | fast, passives 1.15 |
|---|---|---|---|---|---|
| 50 ps | 1 of 9 stop | not run | 7 of 9 stop | 4 of 9 stop | not run |
| 20 ps | not run | not run | 2 of 9 stop | not run | not run |
| 10 ps | 0 of 9 | 0 of 9 | 0 of 9 | 0 of 9 | 0 of 9 |

At 50 ps, chgtol at 1e-19 C also gave 0 of 9 stops at fast, at the same cost as the 10 ps step. The same fast runs still stopped in 5 to 7 of 9 runs with any of these changes at 50 ps: the gear method, trtol=1, chgtol=1e-17, 1 fF on decision and decision_b, 3 fF on the second stage, 10 fF on xbias.vref, 1 pF on vbn, no logic load on duty_hi, and 40 nm output inverters. The earlier checks of xmu, vntol, gmin, reltol, abstol and itl4 had left the stops in place as well.

The 10 ps step costs CPU time. At typical the nominal run, with its hold to the end of the search, took 62.7 CPU-seconds instead of 10.8, and each seed took 9 instead of 2 (buffer bench at d8c66d8). The thresholds moved by at most 0.003 %.

The detector runs now set chgtol to 1e-19 C with the 50 ps step instead of the 10 ps step, which gives the same thresholds within 0.001 % at a fifth of the cost at typical and slow (see "Buffer bench: CPU time a corner"). At fast 6 of the 9 runs collapsed once that way and ran through with the 20 ps step, the first fallback, which still left the detector runs at half their earlier cost there.
