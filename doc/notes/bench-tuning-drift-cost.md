# Benches: the tuning and drift benches could not be halved

The tuning and drift benches spend their time in transient runs of the oscillator with both converters, the output buffer and the prescaler, and the tuning bench also in the operating points of its start check. Every transient takes the fixed 4 ps step of the oscillator decks and about 3.4 Newton iterations a point, nearly all of it in the BSIM-CMG devices, so its cost follows the simulated time. The tuning bench simulates 174 ns in 17 runs and solves 128 operating points in its start check (8 seeds by 16 bands). The drift bench simulates 276 ns in 8 runs.

## What changed

The transient decks find their operating point by source stepping, which reaches the same solution as the default gmin stepping in about a third of the iterations (436 against 1416 in band 8 at typical, every node voltage equal to the tenth digit). A run whose log reports a failed source stepping goes again with gmin stepping, because ngspice then falls back to a short transient whose end is not a trusted operating point.

In the drift bench the pair runs on through the band steps at vmid, without the kick, and each band is read 0.8 ns after its step instead of 1.0 ns. A kick at a band change could quench the running pair and leave its swing growing through the window. The band steps among the control-range ends keep the kick and the longer wait, because each comes with a 0.4 V control step.

## What was tried and dropped

The changes below were dropped because they moved a printed frequency by more than 0.1 % or cost more than they saved. The frequency still settles through the first nanoseconds after the start, after a restart and after a band step. A shorter window reads an earlier part of that settling, and each later step then starts earlier on the slow drift that follows the start-up.

| Change | Largest move at typical | Where |
|---|---|---|
| Windows of two whole periods after the wait, sized from the band below or the extreme before | +0.15 % | tuning curve, band 7 at 0.25 V |
| The same in the drift bench | +0.24 % | band 11 at 0.15 V, -40 C and 0.735 V |
| Start-up after a restart 0.8 ns instead of 1.5 ns, with the same windows | +0.19 % | weak-bias run, band 12 |
| Running band step read after 0.6 ns | +0.19 % | drift vmid, band 9 at 125 C and 0.735 V |
| Control-range ends of the drift bench read upward through the picked bands at 0.15 V, then downward at 0.55 V, each band change without a kick and read after 0.8 ns | -0.76 % | band 8 at 0.55 V, 125 C and 0.735 V |

The table's figures come from `signoff sim` runs of the two benches at typical with these changes uncommitted on 6e5317f, set against the run at 6e5317f (transistor-level schematic).

The last row was tried later, with the change uncommitted on 414964f, in `signoff sim signoff/okegyratorsynth.toml drift --corner typical` against the same command on 61aa904 (transistor-level schematic). It removed the 0.4 V control step from every band change of the ends runs, so 16 of their 17 steps took the running band step's 0.8 ns wait, and it cut the simulated time of the four ends runs from 146 ns to 133 ns, 5 % of the bench. hold_margin_pct moved from 4.861 to 4.766, within a tenth of its margin, but the readings moved with the band step before them. The 0.55 V readings, each now taken after a step down from the band above, moved by -0.76 % (band 8 at 125 C and 0.735 V) to +0.56 % (band 3 at 125 C and 0.665 V), and the 0.15 V readings by up to -0.24 % (band 7 at 125 C and 0.665 V). The cell's bias still follows the band step when the window opens, so the change was dropped. The two runs printed 373.7 and 385.6 CPU seconds at different loads of the machine.

The stop before a restart disturbs the bias, and the frequency then falls by about 0.2 % over the next nanosecond. At 125 C and 0.735 V a running band step first overshoots and then falls by 0.1 to 0.2 % over 1.5 ns while the swing relaxes. A longer time step is ruled out by the trapezoidal rule, which lowers the frequency by (2 pi f h)^2 / 12, 0.13 % at 5 GHz with 4 ps, so a 5 ps step adds 0.08 %.

Newton tolerances of reltol 3e-3, vntol 10 uV and abstol 100 pA saved 6 % of the transient iterations and moved band 8 at typical by 0.015 % at most, but moved band 0 at slow and -40 C by +0.12 % at 0.25 V (its deck from the tuning bench at 0b8e26a rerun by hand each way). Source stepping alone left that band's readings unchanged to the last digit.

In the start check, source stepping missed 5 of 128 operating points under mismatch, and each miss cost ngspice 25 to 90 s in its own fallbacks. A gminfactor of 1000 took more iterations than the default in 7 of the 8 seeds. Full .nodeset lines from a solved operating point made one seed's deck take 17.5 s instead of 10 s.

## Runs

All runs are transistor-level schematic decks. Iterations are the sum of ngspice's total iterations over every deck of the bench, each deck rerun alone with `rusage`. They do not depend on the load of the machine.

| Bench at typical | Commit | Printed CPU s | Iterations | Largest frequency move | Row figures |
|---|---|---|---|---|---|
| tuning | 6e5317f | 314.7 | 264 436 | | slope_ratio 1.119, search_bottom_pct 12.847, search_top_pct 17.021 |
| tuning | ca30bfc | 354.3 | 248 540 | none at the printed digits | the same |
| drift | 6e5317f | 352.2 | 261 839 | | hold_margin_pct 4.861 |
| drift | ca30bfc | 367.0 | 245 188 | +0.086 % (vmid, band 9 at 125 C and 0.735 V) | hold_margin_pct 4.861 |

The runs were `signoff sim signoff/okegyratorsynth.toml tuning --corner typical` and `drift --corner typical`. Both benches save 6 % of their iterations. The tuning bench saves them in the operating points of its 17 transient decks, and its start check, a third of its iterations, is unchanged. The drift bench saves those of its 8 decks and 9 % of the simulated time of its vmid runs. At slow and -40 C (`signoff sim signoff/okegyratorsynth.toml tuning --corner slow --at temp=-40` at 5ba6849, and a copy of the bench at 6e5317f run with the same corner files) every printed figure is the same, with a slope_ratio of 1.892, and the two printed 329.5 and 430.4 CPU seconds at different times of the day.

The CPU seconds that a bench prints depend on the load of the machine. The same code at 6e5317f printed 314.7 s at 06:05 and 383.1 s at 06:45, so the change is measured in iterations.
