# Oscillator: settling after a band step

When the band search changes the band code, the oscillator's frequency moves to the new band within a nanosecond and then settles onto its final value as the pair's swing and the cell's bias recover. The search must not open its count window before the frequency lies within one count of its final value, which is 1/1024 for N = 16 and a 64-cycle window. The band step bench measures this time on transistors at each corner, and the logic's wait is set from it.

## Bench

The band step bench (benches/band_step.py) simulates the schematic of the oscillator with both converters at mid-trim, the output buffer and its 1 fF load, and the prescaler at divide by 4 (mc low, as with S = 0). vctrl is held at vmid, half the supply, through 1 kOhm. The band bits come from kit inverters whose inputs switch in 20 ps, so the bits at the cells have the edges of the logic's flip-flops. The pair is started by one current kick at time zero and is never kicked again. In one transient the code steps as a search steps it, and each code stays until its final frequency can be trusted:

| Code | 8 (start) | 4 | 6 | 7 | 8 | 0 |
|---|---|---|---|---|---|---|
| Shortest dwell | 24 ns | 36 ns | 36 ns | 36 ns | 36 ns | 80 ns |
| Fixed schedule, for the phase of the change | 40 ns | 40 ns | 40 ns | 40 ns | 40 ns | 80 ns |
| Longest dwell | 120 ns | 120 ns | 120 ns | 120 ns | 120 ns | 120 ns |

Each rising edge of pre_clk is taken where it crosses half the supply, interpolated between time points, and each pre_clk period gives the oscillator frequency as 4 over the period. The final frequency of a code is the mean over the last 10 ns of its dwell. A dwell ends at the first check where that mean has moved by no more than 1/8192 from the 10 ns before it, so that you can trust it as final. A code that still moves by more after 12 such windows (120 ns) ends the run, and the bench fails.

The checks are made by the control section of the one ngspice run. ngspice pauses at each check, takes the pre_clk edges of both windows from the waveform so far, and either runs on to the next check or alters the band bits' sources and goes on with the next code. The checks start at the shortest dwell and lie a whole pre_clk period apart, counted back from the band change of the fixed schedule in the table, so the band changes at the same phase of pre_clk as it did there. This matters because a step's settling time ends on a pre_clk edge and moves by up to one period with that phase. An altered source sets no breakpoint, so the run also pauses at the end of the 20 ps edge. The time points after each change then follow the same pattern as with the fixed schedule's PWL sources, which keeps the periods after the change the same to about 0.001 %. The bench reads the dwells from the run's log, fails on a dwell outside its shortest and longest, and checks each drift again on the written waveform.

A step's shortest dwell holds the longest settling time seen (12 ns, fast, 8 to 0), the two 10 ns windows of the final frequency and 4 ns more. The start has no settling time to hold, only the pair's start-up of about 2 ns. The largest step keeps 80 ns, because its tail is slow. Its drift is met after 26 ns at slow and 48 ns at typical, but its final frequency then still lies 0.022 % and 0.017 % from the value after 80 ns, and at typical that moves the step's settling time by a whole pre_clk period (see Cost).

Every period is judged on its own against the band of ±1/1024 around the final frequency, and settle_ns is the time from the band change to the end of the last period outside the band. The periods scatter by 0.001 to 0.006 % rms once settled, a twentieth of the band or less, so no period leaves the band by noise. A running mean was not used, because it lags the frequency by half its length and mixes periods from both sides of the change, which hides the first excursion. Because the time is the last exit from the band, ringing or an overshoot that returns through the band would count in full.

vco_settle_ns and vco_settle_pct come from a least-squares fit of f = f_final (1 + d e^(-t/tau)) to the periods after the largest step (8 to 0). d is the initial deviation, negative when the frequency starts below its final value. settle_margin_pct is 100 (WINDOW_OPEN_CYCLES × 4 ns / settle_ns - 1), with WINDOW_OPEN_CYCLES read from the band search's RTL. The bench fails when that localparam is missing.

## Results

The runs were `signoff sim build/bandstep.toml band_step --corner CORNER`, with the band step bench and its settle_margin row added to a copy of the project's configuration (transistor-level schematic). Typical ran at b1e4220, slow and fast at bd65638, and the bench is the same in both, with the fixed schedule of 40 and 80 ns dwells. The margin uses a placeholder of 24 cycles.

| Corner | Step | Final frequency (GHz) | settle_ns | Fitted tau (ns) | Fitted d (%) | Largest excursion past the final value (%) |
|---|---|---|---|---|---|---|
| typical | 8 to 4 | 4.53417 to 4.02435 | 4.46 | 1.34 | -2.86 | 1.38 |
| typical | 4 to 6 | 4.25486 | 3.99 | 2.13 | +0.58 | 0.39 |
| typical | 6 to 7 | 4.37273 | 2.47 | 1.99 | +0.34 | 0.20 |
| typical | 7 to 8 | 4.53396 | 3.49 | 1.48 | +0.86 | 0.35 |
| typical | 8 to 0 | 3.58230 | 6.30 | 1.15 | -5.02 | 1.71 |
| slow | 8 to 4 | 4.10950 to 3.68557 | 6.23 | 2.49 | +1.24 | 0.01 |
| slow | 4 to 6 | 3.86102 | 5.08 | 2.54 | -0.76 | 0.00 |
| slow | 6 to 7 | 3.94832 | 3.35 | 2.73 | -0.34 | 0.00 |
| slow | 7 to 8 | 4.10911 | 2.76 | 2.12 | -0.39 | 0.01 |
| slow | 8 to 0 | 3.33130 | 4.41 | 1.97 | +6.40 | 0.03 |
| fast | 8 to 4 | 4.72344 to 4.19583 | 5.32 | 1.19 | -3.95 | 1.71 |
| fast | 4 to 6 | 4.45102 | 3.26 | 1.41 | +1.25 | 0.61 |
| fast | 6 to 7 | 4.58561 | 2.71 | 2.03 | +0.37 | 0.28 |
| fast | 7 to 8 | 4.72356 | 2.74 | 1.61 | +0.78 | 0.50 |
| fast | 8 to 0 | 3.71547 | 11.89 | 1.34 | -5.37 | 1.64 |

| Corner | settle_ns | vco_settle_ns | vco_settle_pct | settle_margin_pct at 24 cycles | Bench CPU seconds |
|---|---|---|---|---|---|
| typical | 6.295 | 1.150 | -5.0238 | 1424.97 | 296.3 |
| slow | 6.235 | 1.970 | +6.4018 | 1439.70 | 281.7 |
| fast | 11.887 | 1.342 | -5.3705 | 707.61 | 307.2 |

The worst time is 11.9 ns, after the step from 8 to 0 at fast. With half of it again as margin the window must open 17.8 ns after the band change, which is 5 reference cycles. The swing time constant of about 25 ns that the architecture's Control logic section gives for the band change is not seen in these runs. The slowest part is the tail after the largest step at fast, with a time constant of about 11 ns.

## Waveform

At typical and fast the frequency first moves past its new value in the direction of the step, by 0.2 to 1.7 %, and returns with a time constant of 1 to 2 ns. It does not ring. It then approaches the final value from that side over tens of nanoseconds. After the largest step this tail starts near 0.1 % at typical and near 0.2 % at fast, so it sets settle_ns there: the fast corner's 8 to 0 step still lies 0.1 % below its final value 10 ns after the change and leaves the band for the last time 11.9 ns after it. At slow there is no excursion past the final value (0.03 % at most). The frequency approaches from the old band's side with a time constant of 2 to 3 ns.

In the step from 8 to 0 at slow the differential swing falls from 200 mV to 57 mV for about 2 ns, and the frequency rises for a period before it falls, so one exponential fits that step poorly (0.19 % rms residual). The fitted curve comes within 1/1024 after 8.2 ns against 4.4 ns in the simulation, so a model with these values settles later than the transistors there. At typical and fast the fitted curve comes within 1/1024 after 4.5 and 5.4 ns, earlier than the transistors, because a single exponential leaves out the slow tail.

The start does not disturb the first step. Code 8 reads the same frequency after the start and after the step back to it, within 0.005 % at typical, 0.009 % at slow and 0.003 % at fast.

## Checks of the run length and time step

A run with every dwell at 150 ns (bench at 3f8a6e9, same command, typical and slow) gave final frequencies within 0.013 % at typical and 0.020 % at slow of the runs above, and settle_ns of 5.97 ns at typical and 6.23 ns at slow. The per-step times moved by up to 0.5 ns, half a pre_clk period. Those runs took 981 and 900 CPU seconds.

A run with the time step halved to 2 ps (bench at bd65638 with STEP changed to 2p and not committed, `signoff sim build/bandstep.toml band_step --corner fast`, schematic) gave a settle_ns of 11.604 ns against 11.887 ns, 2.4 % less, and per-step times within 0.7 ns. Its final frequencies lie 0.07 to 0.13 % higher, which is the trapezoidal rule's known error at 4 ps and cancels in the relative readings. The fit of the largest step moved more, to 1.118 ns from -7.50 % (1.342 ns from -5.37 % at 4 ps), because it leans on the first periods after the change. That run printed 530.5 bench CPU seconds.

With fixed dwells the bench cost about 5 CPU minutes a corner against the 1 minute planned. Nearly all of it went into the 280 ns of transient at a 4 ps step. The times themselves lie within 12 ns of each change, but each final frequency must be read after its tail, and the tail of the largest step still lies 0.02 % from its final value 40 ns after the change at typical.

## Cost

With fixed dwells the bench printed about 5 CPU-minutes a corner, against the minute that the plan budgets. The adaptive dwells simulate 249 to 253 ns instead of 280 ns and take 8 to 13 % less CPU, with every reading kept.

The runs below were all `signoff sim signoff/okegyratorsynth.toml band_step --corner CORNER` (schematic), with the fixed dwells at 61aa904 and the adaptive dwells at a0ec5e6. The machine was shared with other runs, so the printed CPU moves with the load, and the rows marked "together" were started at the same time.

| Corner | Simulated time, fixed and adaptive | Time points, fixed and adaptive | CPU seconds, fixed then adaptive, separate runs | CPU seconds, fixed and adaptive together |
|---|---|---|---|---|
| typical | 280 and 249.2 ns | 70071 and 62357 | 358.6, then 283.8 | 339.1 and 295.3 |
| slow | 280 and 253.1 ns | 70071 and 63332 | 429.3, then 253.3 | 288.2 and 265.2 |
| fast | 280 and 251.4 ns | 70071 and 62917 | 371.3, then 273.1 | 342.6 and 300.3 |

Over the three corners run together the bench took 970 CPU-seconds with fixed dwells and 861 with adaptive ones, 11 % or 1.8 CPU-minutes less.

The figures against the fixed dwells:

| Corner | settle_ns | settle_margin_pct | vco_settle_ns | vco_settle_pct | Largest move of a step's settling time | Largest move of a final frequency |
|---|---|---|---|---|---|---|
| typical | 6.295, then 6.295 | 217.70, then 217.70 | 1.150, then 1.149 | -5.0238, then -5.0330 | 0.001 ns | 0.0015 % |
| slow | 6.235, then 6.234 | 220.77, then 220.84 | 1.970, then 1.975 | +6.4018, then +6.3861 | 0.003 ns | 0.0039 % |
| fast | 11.887, then 11.888 | 68.25, then 68.23 | 1.342, then 1.335 | -5.3705, then -5.3872 | 0.002 ns | 0.0048 % |

settle_margin_pct moved by 0.07 at most, against a tenth of its margin of 6.8 (fast) to 22 (slow). The final frequencies moved by less than the 1/8192 (0.0122 %) that the drift check accepts. The largest move is that of code 4 at fast, whose tail is the slowest of the short steps. The band changes lie within 3 ps of the fixed schedule's phase of pre_clk. At fast the change before the largest step lies 2 ps after a pre_clk edge. A move of that phase by 2 ps or more gives the fit of that step one whole period more, and the fit then lands on another minimum, as in a dropped form below.

Every form below was run as `signoff sim signoff/okegyratorsynth.toml band_step` on the schematic and dropped.

| Change | typical | slow | fast |
|---|---|---|---|
| Largest step 8 ps instead of 4 ps (5f77366, one constant changed) | code 8's final frequency still drifted by more than 1/8192, so the bench failed | not run | ngspice stopped with "Timestep too small" |
| Dwells of 30 ns, and 60 ns for the largest step (5f77366, one constant changed) | settle_ns 5.50, 239 CPU-seconds | not run | code 4's final frequency still drifted, so the bench failed |
| Largest step 5 ps (5f77366, one constant changed) | settle_ns 6.45, 299 CPU-seconds, no saving | not run | code 8's final frequency still drifted, so the bench failed |
| Adaptive dwells checked every 1 ns, band change 10 ps after the check (9fa62b8) | settle_ns 5.477, step 4 to 6 moved by 0.81 ns, vco_settle_ns 1.476 | not run | settle_ns 12.549, step 7 to 8 moved by 0.76 ns, vco_settle_ns 1.131 |
| Checks on whole pre_clk periods from the fixed change, band change 10 ps after the check (3c002eb) | settle_ns 5.177, step 4 to 6 moved by 0.94 ns | every figure within 0.003 ns | settle_ns 11.890, vco_settle_ns 3.828 from -1.33 % |

The first adaptive form changed the band at an arbitrary phase of pre_clk, which moves a step's settling time by up to one period. The second kept the phase, but its changes had no breakpoints, so the time points after a change differed from the fixed schedule's. The periods then differed by up to 0.01 %, and at typical the last period outside the band after the largest step lies only 0.0035 % outside it. The same form with the fixed dwells (3c002eb with the shortest dwells set to the fixed ones) gave the same 5.177 ns and 3.054 ns, so these moves come from the time points and not from the shorter dwells.

Ending the largest step by the drift alone was not simulated. On the waveform of the fixed typical run its drift is met 48 ns after the change, where the final frequency lies 0.017 % below the value after 80 ns, and settle_ns would read 5.18 ns. At slow the drift is met after 26 ns, the final frequency lies 0.022 % low, and the step's own time would read 5.60 ns instead of 4.41 ns. At fast the drift is met after 46 ns and the time is unchanged.

A first adaptive version (e121bb4) cleared its save list with `delete all` before the run started, since the stops and the saves share one list. ngspice then kept every node, grew to 600 MB and took more than 6 CPU-minutes before it was stopped. The saves are now given just before the run starts.

At the 4 ps step nearly every time point is one largest step (70071 points in 280 ns), while at 5 ps the truncation check sets most of them, so the cost goes with the simulated time. Each dwell ended within one pre_clk period of its shortest, except the start at slow (26.4 ns) and code 4 at fast (37.1 ns), whose drift was met a check or two later.
