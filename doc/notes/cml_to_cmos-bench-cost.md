# Buffer bench: CPU time a corner

The buffer bench printed 531 CPU-seconds at typical with the CI seeds (`signoff sim` at 52c1daf on this machine, schematic), against a budget of 6.5 CPU-minutes (390 s) a corner. Three changes bring it to 410 s at typical, 357 s at slow and 458 s at fast with the same coverage: every seed, every code that the search needs, the first seed through all 16 codes, the confirming run and the detector's drift over the search. Typical and fast still lie over the budget.

## Changes

The detector runs took a largest step of 10 ps so that ngspice would not take a comparator edge in one step (see "Detector runs stopping at a decision"). That step also held the nominal run's 640 ns hold to 10 ps steps. The runs now keep the 50 ps step and set chgtol to 1e-19 C, which cuts the steps at the edges only. The nominal run fell from 50 to 10 CPU-seconds at typical and each seed's run from 7 to 1.7. At fast, 6 of the 9 runs collapse once and run again with the 20 ps step, and the detector runs take 58 CPU-seconds.

The first seed's path was simulated twice at the neutral code before its sweep, in two short runs that tuned its vctrl. It now runs in the same adaptive run as the other seeds, which reads the frequency on its first code and, when the path runs more than 0.2 % from 4.75 GHz, stops there and starts again at a corrected vctrl. A run stopped this way costs about 13 CPU-seconds instead of 16.

Reading the frequency at 6 ns instead, ahead of the first code, brought typical to 379 s (4dcc079). At slow, though, the frequency still rises by about 0.1 % after 6 ns, so runs accepted there read up to 0.39 % from 4.75 GHz on later codes, close to the bench's limit of 0.5 %. The check stays on the first code, where slow reads within 0.28 %.

The fast start of the ramp bias (see "Buffer bench: confirming run against the trim's reading") lets the first code be read from 6 ns, where the fix would otherwise have needed 17 ns. Each code is now held 2.75 ns instead of 3 ns, which leaves about 0.7 ns for a code step ahead of the 9 periods read.

Both converters and the prescaler stay in every path deck, because the divider copy loads the oscillator as on the chip.

## Result

| Part of the run (typical, CI seeds) | CPU-seconds at 52c1daf | at d1c84c1 |
|---|---|---|
| Band search and control scan | 17 | 17 |
| Detector, nominal and 8 seeds | 108 | 24 |
| Oscillator probes | 39 | 40 |
| First seed, its tuning and all 16 codes | 113 | 91 |
| Seven other seeds, corrections included | 203 | 185 |
| Confirming run | 50 | 52 |
| Bench total | 531 | 410 |

At d1c84c1 the bench printed 357 CPU-seconds at slow and 458 at fast, against 476 and 517 in the CI run at e662f51, whose buffer bench is that of 52c1daf, so fast also lies over the budget. The slow and fast runs shared the machine with a second buffer bench run. Three of the eight seeds at typical need one correction of vctrl, each about 13 CPU-seconds. Accepting a first run within 0.3 % of 4.75 GHz instead of 0.2 % would spare one of them at typical, and was not done.

The shorter dwell times moved no printed figure by more than 0.01 % against the run with a 17 ns start and 3 ns a code (bd7fcc9, typical, CI seeds): duty_trimmed_pct 50.4946 and 50.4919, duty_untrimmed_pct 47.7266 and 47.7272, trim_step_max_pct 1.4170 and 1.4125, path_difference_pct -0.2167 and -0.2230. The detector's figures moved by at most 0.001 % with the charge tolerance (nominal threshold 50.502 % after auto-zero in both, drift 0.0107 and 0.0116 %, largest residual 0.0944 and 0.0949 %).

The model bench runs the same detector deck for its offsets, so its detector runs shorten in the same way.

## Probes, first vctrl and operating point

In the run at 61aa904 (`signoff sim signoff/okegyratorsynth.toml buffer --corner typical`, schematic), the bench printed 535 CPU-seconds at typical. The path runs took 1.8 to 2 CPU-seconds for each ns simulated, and 58 s went into three path runs that stopped on their first code because they ran more than 0.2 % from 4.75 GHz. Seed 11, the first seed, started with no loading and read -0.62 %. Seed 41 read +0.70 % and seed 67 +0.28 %. Each path run also spent about 4.5 s on its operating point, which ngspice found by dynamic gmin stepping in about 1900 to 2500 iterations.

### Changes

Three changes cut the cost, and none of them changes the circuit, a seed, a code or a reading window.

Each seed's oscillator probe now reads once, at the preset, and the seed's tuning curve is taken as the control scan scaled by that reading. The second reading, 50 mV above the preset, came 0.4 ns after its vctrl step while the varactor gates still lagged, so the probes' slopes came out 8 to 16 % below the path's (seed 41 at typical, 2.76 GHz/V from the probe against 3.30 GHz/V between its two path runs). Each end of the control scan (0.25 and 0.45 V) is now also read in a run of its own for the same reason. At typical with the passives at 0.85, the fresh reading at 0.45 V came out 0.37 % above the reading taken after the step.

The first seed starts from a loading guess of -0.6 % instead of none. The path's first code ran between 0.73 % below and 0.71 % above the oscillator deck at the same vctrl. Most of that comes from the oscillator itself, because the deck is read from 1.5 to 2.5 ns after its start. In a scratch run of the bench's own path deck for seed 97 at typical (61aa904), the frequency fell from 4.776 GHz over that window to 4.754 GHz from 6 ns on. The guess lands the first seed within 0.2 % at typical and fast, and a first seed that still misses costs what it did before.

| Setting | Path loading on the first seed |
|---|---|
| typical | -0.56 % |
| typical, passives 0.85 | -0.32 % |
| slow | -0.02 % |
| slow, passives 0.85 | +0.71 % |
| fast | -0.73 % |

Every path run now asks ngspice for source stepping (gminsteps=0, srcsteps=1) first, as the oscillator decks do. For seed 97's path deck at typical it took 417 iterations where gmin stepping took 1923, and no node moved by more than 10 µV. Source stepping failed in 0 to 2 of the 9 to 11 path runs of a setting, and such a run starts again with gmin stepping. A failure costs about as much as the gmin stepping that follows it (2568 iterations for the confirming run at typical), and the bench prints its CPU time. Once it has failed, the later retries of the same run go straight to gmin stepping. Before that change, seed 53 at fast, whose gmin stepping also needs the comparator held and then the sparse solver, paid for source stepping three times (12 CPU-seconds). The model bench builds its own path deck from the same function and keeps gmin stepping.

### Tried and dropped

Looser Newton tolerances did not pay. The path runs take about 3.85 iterations for each time point at the largest step of 4 ps. For seed 97's path deck at typical, 11.5 ns with two codes, vntol at 10 µV, abstol at 0.1 nA or reltol at 2e-3 cut the transient iterations by 1.3 to 2.2 % (11202 against 11053, 11055 and 10960), while the readings moved by up to 0.006 %. The figures would have moved for almost nothing, so the tolerances keep their defaults.

### Result

The runs below were made with `signoff sim signoff/okegyratorsynth.toml buffer --corner typical -j 1` on the schematic. The runs before (61aa904) and after (62c215f) ran at the same time on a shared machine. With the --corner option, the passives row also runs at typical.

| Part of the run (typical) | CPU-seconds before | after |
|---|---|---|
| Band search and control scan | 18 | 19 |
| Detector, nominal and 8 seeds | 25 | 24 |
| Oscillator probes | 43 | 29 |
| First seed, its correction and all 16 codes | 111 | 86 |
| Seven other seeds, corrections included | 212 | 177 |
| Confirming run | 55 | 68 |
| Bench total | 463 | 401 |

The confirming run after the change lost 3.4 CPU-seconds on a failed source stepping, and the rest of its excess over the run before is the load on the machine, which moves the printed CPU by 5 to 25 %. With the passives at 0.85, the same pair printed 481 and 411 CPU-seconds. At typical no seed needed a correction, against three before, the first seed among them. With the passives at 0.85 only the first seed needed one, against three before.

No printed figure moved by more than 0.01 % at typical.

| Figure (typical) | Before | After |
|---|---|---|
| duty_trimmed_pct | 50.4939 | 50.4918 |
| duty_trimmed_low3_pct | 49.1646 | 49.1573 |
| duty_trimmed_high3_pct | 51.0755 | 51.0769 |
| duty_untrimmed_pct | 47.7345 | 47.7297 |
| trim_step_min_pct | 0.7569 | 0.7511 |
| trim_step_max_pct | 1.4162 | 1.4165 |
| path_difference_pct | -0.2194 | -0.2242 |
| confirm_errors | 0 | 0 |
| path_frequency_error_pct | 0.1417 | -0.0934 |

The detector's figures did not move, because its runs did not change.

At slow and fast the runs before (61aa904) and after were made with `--corner slow -j 1` and `--corner fast -j 1`, on the schematic, one after the other on the same shared machine, so their CPU figures compare less closely than the typical pair. The runs after are at 62c215f for slow and at 5bf7e98 for fast, whose bench differs from 62c215f only in the retries after a failed source stepping. At fast the corner's passives are already at 0.85, so only one setting was run there.

| Setting | CPU-seconds in the last CI run | before | after | Path runs thrown away, before | after |
|---|---|---|---|---|---|
| typical | 586 | 463 | 401 | 3 | 0 |
| typical, passives 0.85 | not run | 481 | 411 | 3 | 1 |
| slow | 514 | 512 | 440 | 0 | 1 |
| slow, passives 0.85 | 554 | 479 | 383 | 2 | 1 |
| fast | 651 | 670 | 465 | 3 | 1 |

The figures moved by at most 0.04 %, at fast, where the seeds now run at other vctrl than before. That is under a tenth of each figure's margin to its limit (0.056 % for duty_trimmed_pct against the stretch goal of 49 to 51 %).

| Figure | slow before | after | slow, passives 0.85, before | after | fast before | after |
|---|---|---|---|---|---|---|
| duty_trimmed_pct | 49.4478 | 49.4507 | 49.5457 | 49.5450 | 50.4413 | 50.4180 |
| duty_trimmed_low3_pct | 48.8464 | 48.8458 | 49.2421 | 49.2403 | 49.3470 | 49.3809 |
| duty_trimmed_high3_pct | 50.9304 | 50.9317 | 50.7304 | 50.7298 | 50.9992 | 50.9595 |
| duty_untrimmed_pct | 45.8948 | 45.8963 | 46.1111 | 46.1138 | 52.4089 | 52.4102 |
| trim_step_min_pct | 0.7602 | 0.7583 | 0.7333 | 0.7330 | 0.6703 | 0.6604 |
| trim_step_max_pct | 1.7010 | 1.7037 | 1.3558 | 1.3530 | 1.2807 | 1.2777 |
| path_difference_pct | 0.2696 | 0.2733 | 0.2587 | 0.2574 | -0.1829 | -0.1794 |
| confirm_errors | 0 | 0 | 0 | 0 | 0 | 0 |

The bench still lies over the plan of 5 CPU-minutes a corner at every setting. What is left is mostly simulated time on the path at 1.6 to 2 CPU-seconds a ns: the first seed's 50 ns, about 14 ns for each other seed and 35 ns for the confirming run.
