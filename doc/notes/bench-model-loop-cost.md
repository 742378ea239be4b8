# Benches: the model and loop benches cut by about a tenth

Almost all of the loop bench's time goes into the transistor run of the whole top. Its cost follows the simulated time, about 2.3 CPU-seconds a nanosecond at typical. ngspice takes nearly every step at the 4 ps cap (11 121 time points in the first 44 ns) with 3.8 Newton iterations a point, and each iteration evaluates all 489 BSIM-CMG devices of the top. The run must keep the loop closed for at least 250 ns, which alone costs about 570 CPU-seconds. The loop bench can therefore not reach 9 CPU-minutes at typical on this machine without a longer time step, which is ruled out below.

The model bench spends most of its time in the output path's start run (147 CPU-seconds), the oscillator runs of the band counts and tuning curves (108), and the nine detector ramps (66). Each of these already simulates no more than its readings need.

## What changed

| Change | Bench | CPU-seconds at typical, before and after |
|---|---|---|
| The loop closes from a 20 ps error instead of 50 ps, after a free run of 13 ns instead of 16 ns, on the second feedback edge to come instead of the third. Lock and the spurs are read over the 20 cycles up to the 30th after the release instead of the 37th, and the run ends once the step's 30 cycles are recorded and the loop has been closed for 250 ns. The run lasts about 270 ns instead of 304 ns. | loop | transistor run 704 to 621 |
| The pump sweeps take a 10 mV grid instead of 25 mV, with source stepping for each sweep's first point. On the coarse grid most points needed tens of Newton iterations and many went into gmin stepping. | model, loop | 44.7 to 21.3, and 2.7 to 1.9 |
| The PFD deck takes a largest step of 4 ps instead of 2 ps. | model, loop | 11.8 to 6.1 (the deck by hand) |
| The model bench's nine detector ramps take a largest step of 15 ps instead of 10 ps. | model | 65.6 to 42.8 |
| The divider check runs the copy at the top clock of the fast corner in a deck of its own, because its edges set the time steps of the four copies at 4.75 GHz too. | model at fast | 55.8 to 38.3 (the two decks by hand) |

## Checks

Each check compares the figures with the run before the change. The largest move allowed is a tenth of the margin to the limit.

The lock and spur readings depend on how much of the closing error's tail is left in the 20 cycles where they are read. Both fall steadily as that window moves later, in the old run as in the new, as the table shows. They were read on the typical runs' own records for a window of 20 cycles that starts the given number of reference cycles after the release.

| Run | Window start | Lock error | Spur, vctrl ripple | Spur, clk_out edges |
|---|---|---|---|---|
| before, from 50 ps | 8 | 5.83 ps | -52.8 dBc | -52.9 dBc |
| before, from 50 ps | 12 | 4.24 ps | -55.1 dBc | -55.5 dBc |
| before, from 50 ps | 17 (the bench's window) | 3.00 ps | -58.1 dBc | -59.0 dBc |
| after, from 20 ps | 5 | 3.09 ps | -57.0 dBc | -57.8 dBc |
| after, from 20 ps | 10 (the bench's window) | 2.34 ps | -59.7 dBc | -61.2 dBc |
| after, from 20 ps | 12 | 1.90 ps | -60.9 dBc | -62.9 dBc |

The window starts 10 cycles after the release, because with 12 cycles the spur readings fell by 2.8 and 3.9 dB, more than a tenth of their 26 dB margin. Halving the 10 cycles moves the spurs by 2.7 and 3.4 dB and the lock error by 0.75 ps, so the spur readings have not converged in the settling time. They had not before either, where halving the 17 cycles moved them by 5 and 6 dB.

The pump currents at the lock points and the control range's ends agree within 1 nA on the 25, 10 and 5 mV grids (typical, the four picked bands). The pump headroom reads 80.1, 78.5 and 78.4 mV. Source stepping and gmin stepping give currents within 20 pA on the same grid.

With the PFD deck's largest step at 4 ps, the delay reads 50.4 ps instead of 49.6 ps and the reset pulse 30.5 ps instead of 30.2 ps. A 5 ps step gives 50.8 and 30.6 ps.

The split divider decks count the same ratios with no extra mc crossings, and every feedback edge lies within 0.5 ps of the single deck's (fast, the CI run's deck rerun by hand).

## What was tried and dropped

| Change | Result |
|---|---|
| Loop deck with a 5 ps largest step | 16 % less CPU in the transistor run, but the oscillator runs 0.07 % slow against the curve that presets vctrl. Lock error 6.72 ps and spurs -52.6 and -53.5 dBc, against 2.34 ps, -59.7 and -61.2 dBc with 4 ps. |
| Loop deck with reltol 2e-3 | 2.4 % fewer iterations |
| Detector ramps with a largest step of 20 to 50 ps instead of 10 ps, with and without chgtol 1e-16 | 25 ps took 3 instead of 7 CPU-seconds a run and moved no threshold by more than 0.001 %, but the time step collapsed in one or two of the nine ramps at fast. At 15 ps the nine ramps ran at fast and at slow and -40 C without a collapse, and every offset read as in the CI run to the printed digit. |
| Pump sweeps on a 50 mV grid | more iterations than on 25 mV |

## Runs

All runs are `signoff sim signoff/okegyratorsynth.toml BENCH --corner CORNER`, schematic, with the model fitted to the schematic benches. The figures before the change at typical come from a run at 52c1daf on this machine, and at slow and fast from the CI run at e662f51, whose typical figures are the same to the last digit. The figures after come from runs at 6bae8ee, except the loop at typical, which ran at 0b51c0c (the later commit changes only the model bench's detector ramps). Printed CPU time moves by about 5 % with the load of the machine.

| Bench and corner | CPU-seconds before | after | Figures before | Figures after |
|---|---|---|---|---|
| loop, typical | 778.8 | 688.1 | lock 3.00 ps, agreement 3.28 %, power 1.7759 mW, spurs -58.1 and -59.0 dBc | lock 2.34 ps, agreement 3.37 %, power 1.7758 mW, spurs -59.7 and -61.2 dBc |
| loop, slow | 707.2 | 628.3 | lock 1.38 ps, agreement 4.33 %, power 1.7543 mW, spurs -64.3 and -61.9 dBc | lock 1.74 ps, agreement 4.21 %, power 1.7542 mW, spurs -74.7 and -69.5 dBc |
| loop, fast | 797.6 | 774.4 | lock 1.17 ps, agreement 3.94 %, power 1.9295 mW, spurs -62.2 and -63.7 dBc | lock 1.07 ps, agreement 4.14 %, power 1.9295 mW, spurs -66.2 and -68.4 dBc |
| model, typical | 436.0 | 394.7 | bandwidth 12.399 MHz, margin 60.00 deg, ends 11.534 to 13.034 MHz and 59.53 deg, lock time 1.926 us | the same |
| model, slow | 440.3 | 420.3 | 12.120 MHz, 61.38 deg, ends 8.987 to 11.532 MHz and 61.94 deg, 1.926 us | the same |
| model, fast | 517.0 | 554.3 | 15.049 MHz, 56.04 deg, ends 13.907 to 15.217 MHz and 55.93 deg, 1.798 us | the same |

Every model figure and the ratio errors stayed as they were. In the loop bench the lock error, agreement and power moved by far less than a tenth of their margins at every corner. The spur readings fell at every corner, by 1.6 and 2.2 dB at typical, but by 10.4 and 7.6 dB at slow and 4.0 and 4.7 dB at fast, more than a tenth of their margin to -32 dBc. At slow the old run's readings lay between -58.7 and -64.3 dBc for every window from 5 to 17 cycles after the release, and the new run's between -72.5 and -74.7 dBc, so the fall comes from the smaller closing error and not from the window's place. The spur readings in lock are set by what is left of the closing error, not by the pump's own ripple alone.

## Open

At fast the loop bench saved only 23 CPU-seconds in its transistor run, against 83 at typical and 81 at slow, with two benches running on the machine at the time. It was not rerun alone.

At fast one point of the pump sweeps (vctrl 0.68 V) failed under source stepping, and the whole pump deck ran again with gmin stepping. The pump took 114 CPU-seconds instead of 76, and the model bench printed 554 instead of 517. The fix left for a later change is a fallback that reruns only the sweep that failed, or the 10 mV grid with gmin stepping alone, which took 3.6 instead of 5.4 CPU-seconds for six sweeps at typical.

In the model bench run at typical with the 15 ps ramps, the detector's timing run, which these changes do not touch, lost its time step once and ran again with a 20 ps step, for 12.6 more CPU-seconds.

## Later changes

The buffer bench's detector deck now bounds its step by a charge tolerance (chgtol 1e-19) instead of a largest step, and the model bench runs the same deck, so the 15 ps ramps above were dropped with it (doc/notes/duty_detector-bench-timestep.md). The pump sweeps now use gmin stepping alone on the 10 mV grid, with no fallback. With that change and still the 15 ps ramps, the model bench at fast printed 514.5 CPU-seconds, of which 54.0 in the pump sweeps, and the same figures as before (`signoff sim signoff/okegyratorsynth.toml model --corner fast` at 17a96ad, schematic). The model bench with the charge tolerance was first run in the CI run named in the datasheet.

## The output path start at typical

In a run of the model bench at typical (`signoff sim signoff/okegyratorsynth.toml model --corner typical --at temp=25` at 61aa904, schematic) the parts printed these CPU-seconds, 661.3 in all.

| Part | CPU-seconds |
|---|---|
| Band counts at vmid and the picked bands' curves | 126.2 |
| Pump sweeps of all 16 bands | 41.0 |
| PFD, divider check and vctrl impedance | 38.2 |
| Output path start with KLU, which lost the time step | 130.8 |
| Output path start again with the sparse solver | 250.6 |
| Nine detector ramps | 19.5 |
| Detector timing, which lost its time step with a 50 ps step and ran again with 20 ps | 40.9 |
| Prescaler, two clocks | about 12 |
| Logic start-ups | about 2 |

The output path start needs its whole length. At typical the oscillator's period comes within 2 % of its settled value only 63.4 ns after enable, because the bias starts from off, and at slow and -40 C only after 93.4 ns. The 16 trim codes then take 2.75 ns each. The oscillator runs of the band counts and curves were also looked at, and they hold only the settling and counting windows that their readings use. The other parts were not looked at in detail.

The time lost is the KLU attempt. Rerun by hand from the run's own deck, it lost the time step at 66.73 ns ("trouble with node clk_out"), at the first trim step, after 113 CPU-seconds. The path start at typical also lost its time step in the CI run at 0a5882e and in both typical runs here, so the model bench at typical paid for about two thirds of a path start that it threw away.

The path start now runs with the sparse solver first, and with KLU only when that loses the time step. Where KLU runs through, each corner's deck was run by hand with both solvers, two runs at a time, from the decks of the runs named below. The start time moved by at most 0.4 ps, the frequency by at most 0.0006 % and the gate delay by at most 0.01 ps, and the duty readings of the 16 codes differ by at most 0.014 %.

| Deck | KLU, CPU-seconds | Sparse, CPU-seconds |
|---|---|---|
| slow, temp=-40 (both at once) | 162.1 | 178.1 |
| slow, temp=125 | 172.2 | 161.1 |
| fast | 201.6 | 178.6 |

At slow and fast the two KLU runs ran together, and the two sparse runs a few minutes later, so the load differed between the solvers there. The sparse solver took from 11 % less to 10 % more than KLU, which is within the spread of the load.

| Run (schematic, model bench) | Commit | Path start | Bench | Printed figures |
|---|---|---|---|---|
| typical, temp=25 | 61aa904 | 130.8 + 250.6 | 661.3 | bandwidth 12.576 MHz, margin 66.65 deg, ends 11.687 to 13.231 MHz and 66.49 deg, lock time 1.9860 us, gate open 2.4380 us, 0 start-up failures, 0 ratio errors |
| typical, temp=25 | d7249ab | 123.5 + 232.8 | 698.8 | the same |
| typical, temp=25, sparse first | b4beabe | 182.8 | 418.8 | the same |
| slow, temp=-40 | d7249ab | 207.4 | 577.5 | bandwidth 9.948 MHz, margin 68.73 deg, ends 5.939 to 11.337 MHz and 66.87 deg, lock time 1.9860 us, gate open 2.4380 us, 0 start-up failures, 0 ratio errors |
| slow, temp=-40, sparse first | b4beabe | 164.2 | 413.1 | the same |

Every printed figure stayed as it was. At typical every line of the bench's output is the same, and at slow and -40 C only the last digit of four duty readings and one detector decision level moved. The runs with the change ran while the machine was less loaded, so their whole-bench CPU overstates the saving. The like-for-like saving is the KLU attempt, 110 to 130 CPU-seconds in each model bench run at typical. At slow (temp=125) and fast the model bench with the change ran through with the sparse solver at the first attempt (path start 153.7 and 173.7 CPU-seconds, bench 395.7 and 456.9, `signoff sim signoff/okegyratorsynth.toml model --corner slow --at temp=125` and `--corner fast` at d044431, whose benches are those of b4beabe, schematic). Its figures there were bandwidth 12.264 and 15.371 MHz, margin 68.07 and 63.77 deg, ends 9.064 to 11.661 and 14.181 to 15.546 MHz with 68.32 and 63.74 deg, lock time 1.858 and 1.986 us, gate open 2.438 us, no start-up failure and no ratio error. The model bench was not run at those two corners before the change at this design, so only the path start's readings above compare the two solvers there. Where the sparse solver loses the time step, the run goes on with KLU.

## The loop bench by parts, and the sparse solver on its transistor deck

The loop bench at typical (`signoff sim signoff/okegyratorsynth.toml loop --corner typical --at temp=25` at 6b7ba5f, schematic, one point run) printed these CPU-seconds, 921.8 in all, with a by-hand run of its deck beside it. Its figures were lock error 2.3134 ps, power 1.7768 mW, agreement 3.3737 % against the block models and 2.7244 % against the linear model, and spurs of -59.756 and -61.292 dBc.

| Part | CPU-seconds |
|---|---|
| Band counts at vmid and the picked band's curve | 56.8 |
| Pump sweeps of the picked band | 2.7 |
| PFD, divider delay and vctrl impedance | 13.1 |
| Transistor loop with KLU | 849.2 |

The transistor run has no time to lose with KLU. Its 68 074 time points are all accepted, every step sits at the 4 ps cap, and it takes 260 828 Newton iterations (3.83 a point). The device evaluation takes 87 % of the run (734 of 840 seconds with the sparse solver). With KLU the factor and solve take 5 % of the run, against 9.5 % with the sparse solver.

The run's own deck was rerun by hand with `.options method=trap` instead of `method=trap klu`, with SPICE_USERINIT_DIR set to the run's .spiceinit. It took 858.7 CPU-seconds (`time`, 859.7 s of ngspice's own analysis time), 1.2 % more than KLU beside it. Its readings were taken with the bench's own reading code from the run's other logs. The release, step and end times are the same to the printed digit, and lock error and power read as with KLU. The agreements moved by 0.0001 and 0.0002 %, and the spurs by 0.0007 and 0.0006 dB. The sparse solver was dropped, so the deck stays on KLU.

Options that cut Newton iterations were tried over the deck's first 30 ns.

| Options | Transient iterations | Time points | CPU-seconds |
|---|---|---|---|
| `method=trap klu rshunt=1e10` (the bench's) | 29 106 | 7 603 | 94.0 |
| the same with `vntol=1e-5 abstol=1e-10` | 28 363 | 7 603 | 81.6 |

The looser tolerances saved 2.6 % of the iterations, no more than reltol 2e-3 did. The two runs ran one after the other at a varying load, so the iteration count is the like-for-like measure, not the CPU time. No full run was made with them. No option cuts the time points, because every step already sits at the 4 ps cap with none rejected, so trtol and chgtol do not act. The operating point takes 3 984 iterations (1.5 % of the run), so options that act on it alone cannot save much either.

## The model part of the loop bench

The step comparison reads the parameter file of the block models, the linear model at the lock point and the picked band's curve. In that file the band counts at vmid set the codes that the logic's search tries, and the curve, pump, PFD delay and reset pulse, divider delay and fitted filter set the loop. The PFD deck also checks that a 100 ps offset of either input turns into the matching pulse width, from two more edge pairs. Nothing in the loop bench reads that check, and the model bench runs it at every corner. The loop bench's PFD deck now holds the first edge pair alone and stops at 5.4 ns instead of 13.5 ns.

| Corner | 13.5 ns deck by hand, CPU-seconds | Delay | Reset pulse |
|---|---|---|---|
| typical | 6.1 (2.7 with the 5.4 ns deck) | 50.3511 ps | 30.4890 ps |
| slow | 6.0 | 71.4710 ps | 40.2856 ps |
| fast | 6.1 | 37.3985 ps | 23.9710 ps |

The delay and the reset pulse read the same to the fourth decimal of a picosecond with both decks at every corner (the 13.5 ns deck by hand from each run's own folder), because the first pair's transient is the same up to 5.4 ns. At typical the bench with the change (at dc543e6, stopped by hand once its transistor run had begun) wrote the same parameter file and the same transistor deck as the run at 6b7ba5f. The change saves about 3.4 CPU-seconds a corner.

The other parts were looked at and kept. The curve's ten readings, up and down, set the lock point and the tables that the model's lock reads. The vmid staircase steps every code up from 0, and the logic's search tries only four of them at N = 19 (8, 12, 10 and 9 at typical and fast). The codes above the highest one tried (13 to 15 at typical and fast, about 6 of the run's 32.5 ns) could go, but which codes those are is known only once the counts are in, and every reading depends on the code before it, so the staircase was left whole.

## Runs with the change

| Run (schematic, loop bench) | Commit | Parts, CPU-seconds | Bench | Printed figures |
|---|---|---|---|---|
| typical, temp=25 | 6b7ba5f (before) | 56.8, 2.7, 13.1, 849.2 | 921.8 | lock 2.3134 ps, power 1.7768 mW, agreement 3.3737 % and 2.7244 %, spurs -59.756 and -61.292 dBc |
| slow, temp=125 | dc543e6 | 54.6, 1.1, 9.0, 649.7 | 714.4 | lock 1.7392 ps, power 1.755 mW, agreement 4.207 % and 5.1955 %, spurs -74.672 and -69.402 dBc |
| fast, temp=-40 | dc543e6 | 55.9, 3.2, 9.2, 720.1 | 788.3 | lock 1.0691 ps, power 1.9307 mW, agreement 4.1427 % and 8.5302 %, spurs -66.216 and -68.399 dBc |

The slow and fast runs were not made before the change here. Their PFD readings are those of the 13.5 ns deck, so their parameter files and transistor decks are those of the deck before the change, and their figures agree with the datasheet's CI run at 0a5882e (slow 1.7 ps, 4.2 % and 5.2 %, fast 1.1 ps, 4.1 % and 8.5 %). The typical run's transistor loop ran beside the by-hand sparse run, and the slow and fast runs beside other runs of this work, so their whole-bench CPU is not comparable with the CI's 947, 863 and 940.

## Open

The loop gain bench (`model.py --gain`) ran the PFD and the divider delay decks, about 9 CPU-seconds a corner, though its bandwidth and margin read neither. It no longer runs them (doc/notes/bench-loop-gain.md).
