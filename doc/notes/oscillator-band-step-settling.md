# Oscillator: settling after a band step

When the band search changes the band code, the oscillator's frequency moves to the new band within a nanosecond and then settles onto its final value as the pair's swing and the cell's bias recover. The search must not open its count window before the frequency lies within one count of its final value, which is 1/1024 for N = 16 and a 64-cycle window. The band step bench measures this time on transistors at each corner, and the logic's wait is set from it.

## Bench

The band step bench (benches/band_step.py) simulates the schematic of the oscillator with both converters at mid-trim, the output buffer and its 1 fF load, and the prescaler at divide by 4 (mc low, as with S = 0). vctrl is held at vmid, half the supply, through 1 kOhm. The band bits come from kit inverters whose inputs switch in 20 ps, so the bits at the cells have the edges of the logic's flip-flops. The pair is started by one current kick at time zero and is never kicked again. In one transient the code steps as a search steps it:

| Code | 8 | 4 | 6 | 7 | 8 | 0 |
|---|---|---|---|---|---|---|
| Dwell | 40 ns, from the start | 40 ns | 40 ns | 40 ns | 40 ns | 80 ns |

Each rising edge of pre_clk is taken where it crosses half the supply, interpolated between time points, and each pre_clk period gives the oscillator frequency as 4 over the period. The final frequency of a code is the mean over the last 10 ns of its dwell. The bench fails when that mean has moved by more than 1/8192 from the 10 ns before it, so that you can trust it as final.

Every period is judged on its own against the band of ±1/1024 around the final frequency, and settle_ns is the time from the band change to the end of the last period outside the band. The periods scatter by 0.001 to 0.006 % rms once settled, a twentieth of the band or less, so no period leaves the band by noise. A running mean was not used, because it lags the frequency by half its length and mixes periods from both sides of the change, which hides the first excursion. Because the time is the last exit from the band, ringing or an overshoot that returns through the band would count in full.

vco_settle_ns and vco_settle_pct come from a least-squares fit of f = f_final (1 + d e^(-t/tau)) to the periods after the largest step (8 to 0). d is the initial deviation, negative when the frequency starts below its final value. settle_margin_pct is 100 (WINDOW_OPEN_CYCLES × 4 ns / settle_ns - 1), with WINDOW_OPEN_CYCLES read from the band search's RTL. The bench fails when that localparam is missing.

## Results

The runs were `signoff sim build/bandstep.toml band_step --corner CORNER`, with the band step bench and its settle_margin row added to a copy of the project's configuration (transistor-level schematic). Typical ran at b1e4220, slow and fast at bd65638, and the bench is the same in both. The margin uses a placeholder of 24 cycles.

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

The bench costs about 5 CPU minutes a corner against the 1 minute planned. Nearly all of it goes into the 280 ns of transient at a 4 ps step. The times themselves lie within 12 ns of each change, but each final frequency must be read after its tail, and the tail of the largest step still lies 0.02 % from its final value 40 ns after the change at typical.

## Cost

The bench prints about 5 CPU-minutes a corner, against the minute that the plan budgets. Three cheaper forms were run on copies of the bench and dropped (`signoff sim signoff/okegyratorsynth.toml band_step`, schematic, at 5f77366 with one constant changed):

| Change | typical | fast |
|---|---|---|
| Largest step 8 ps instead of 4 ps | code 8's final frequency still drifted by more than 1/8192, so the bench failed | ngspice stopped with "Timestep too small" |
| Dwells of 30 ns, and 60 ns for the largest step | settle_ns 5.50, 239 CPU-seconds | code 4's final frequency still drifted, so the bench failed |
| Largest step 5 ps | settle_ns 6.45, 299 CPU-seconds, no saving | code 8's final frequency still drifted, so the bench failed |

The truncation check, not the largest step, sets most time points, and the fast corner's tail needs the 40 ns dwells.
