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
