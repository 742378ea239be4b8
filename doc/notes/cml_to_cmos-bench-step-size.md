# Buffer bench: duty readings that wander with a 6 ps step

At fast, the buffer bench's confirming run counted one error (buffer bench at 43221fe, schematic). Seed 53 had read 49.93 % at code 7 against a detector threshold of 50.52 %, yet duty_hi rose 6 ns after det_zero fell in the confirming run at the same code, vctrl and offsets. The same confirming deck with the detector as it was before the auto-zero pull-up also raised duty_hi, so the pull-up was not the cause.

## Cause

The path runs took a largest step of 6 ps, about 35 steps of the 210 ps period. At that step the duty wanders from cycle to cycle by far more than the trim's resolution. In a scratch run of seed 53 at code 7 held for 30 ns at fast, the duty that the detector sees, averaged over any 9 periods, ranged from 49.89 to 50.90 % and came back about every 6 ns. The bench reads each code over 9 periods, so a reading could land anywhere in that range. The reading of 49.93 % lay 0.5 % below the mean of 50.46 %, which the detector's averages follow, and that mean lay within 0.06 % of the seed's threshold.

| Largest step | Steps a cycle | Mean seen duty | Spread of 9-period readings | Cycle-to-cycle spread (rms) |
|---|---|---|---|---|
| 6 ps | 35 | 50.46 % | 49.89 to 50.90 % | 0.40 % |
| 4 ps | 53 | 50.38 % | 50.37 to 50.39 % | 0.025 % |
| 2 ps | 105 | 50.35 % | 50.34 to 50.35 % | 0.006 % |

These come from the bench's own path deck for seed 53 at code 7, vctrl 0.3895 V, band 8, fast, started in the zero phase (ngspice outside signoff, schematic). The wander is an error of the integration, not a property of the circuit, because it shrinks sixteenfold when the step falls from 6 to 4 ps.

## Fix

The path runs now take a largest step of 4 ps, which gives the 50 steps a cycle that the oscillator bench also uses. The two runs that had counted a confirm error then counted none (buffer bench at 7feb416 and, for typical, 89170c1, which runs the same bench, schematic).

| Run | confirm_errors at 6 ps | at 4 ps | duty_trimmed_pct at 6 ps | at 4 ps | CPU-seconds at 6 ps | at 4 ps |
|---|---|---|---|---|---|---|
| fast | 1 | 0 | 49.57 | 49.55 | 616 | 659 |
| fast, 125 C, 0.665 V | 1 | 0 | 50.29 | 50.36 | 589 | 523 |
| typical | 0 | 0 | 50.36 | 50.51 | 679 | 564 |

The printed CPU time also moves with the load on the machine. The same nominal detector deck took 67.8 CPU-seconds in the typical run at 6 ps and 50.2 in the run at 4 ps, so the 4 ps runs did not all print more. The other corners and crossings were run at 6 ps only (43221fe), so their readings carry the wander above.
