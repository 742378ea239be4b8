# Benches: the noise and pump benches at lower cost

The noise bench spends about half of its time in one transient, the oscillator kicked at outp and then stepped with steady currents, which takes 200 time steps a cycle throughout. The pump bench spends three quarters of its time in its three lock runs of 8 seeds each. Both were cut where they simulated more than their readings need. The noise bench now freezes the oscillator at 8 bias points instead of 16 and keeps its 20 kicks. The pump bench reads each phase offset over one reference cycle after its warm-up cycle instead of two.

## Where the time goes

Each deck of the runs before the change was rerun by hand from its run folder, one at a time (ngspice with the OSDI .spiceinit, user CPU seconds, with other benches on the machine). The sums lie above the printed totals because of the load.

| Noise bench deck, typical | CPU-seconds |
|---|---|
| Band counts at vmid (16 bands) | 39.4 |
| Curve of band 8 | 19.4 |
| Kicks and steady current steps (56.2 ns at 1.11 ps) | 201.1 |
| Frozen bias points (offset sweep and 16 carrier points) | 24.1 |
| PFD timing, pump sweep, vctrl impedance and pump noise | 12.5 |
| Divider nominal, kicks and noise | 55.7 |
| PFD nominal, kicks and noise | 21.3 |
| Output path nominal, kicks and noise | 46.7 |

| Pump bench deck, typical | CPU-seconds |
|---|---|
| Band search (4 runs) and gain curve | 25.9 |
| Match operating points | 8.1 |
| Lock runs at 0.15, 0.35 and 0.55 V (8 seeds each) | 122.8 |
| Hold | 4.7 |

In a lock run each seed takes about 4 780 Newton iterations, of which about 550 go to its operating point and the rest to the transient (1 693 time points for 24.75 ns with a 20 ps largest step). The transient's length therefore sets the cost. Both benches now print the CPU seconds of each part.

## What changed

| Change | Simulated | Bench |
|---|---|---|
| Lock runs read each of the two phase offsets over one cycle after one warm-up cycle, instead of two cycles | 24.75 ns to 16.75 ns a seed | pump |
| Frozen bias points 8 instead of 16 | 16 to 8 carrier noise points | noise |

The lock run needs a phase offset from a single reference edge, so `edge_offsets` in the pump measurements takes the period as given and accepts one edge. Its tests cover one and several edges, a late and an early feedback edge, and a missing, far or garbled edge.

On the records of the run before the change (typical, vctrl 0.55 V, 8 seeds) the net charge of the two measured cycles of each offset agreed within 0.004 fC, and the static phase from either cycle alone agreed with the bench's figure within 0.01 ps. The warm-up cycle alone would have given phases 0.02 to 0.13 ps higher, so it stays.

## Runs

All runs are `signoff sim signoff/okegyratorsynth.toml BENCH --corner CORNER` (typical with `--at temp=25`), schematic for the pump figures, and schematic sensitivities and device noise with the model's loop for the jitter. Each log shows one point. The runs before the change ran at 6b7ba5f. The pump runs after the change ran at 621b368, and the noise run at 4792e48 with 16 kicks, which were then dropped (below). The bench as committed, 20 kicks and 8 bias points, was first run whole in the CI run named in the datasheet; the 2.7269 ps below for that form comes from the frozen deck rerun by hand with the 20 kicks of the run before. The later commit 138c1c9 adds only the part-by-part CPU prints. Printed CPU moves with the load of the machine, so the simulated times above are the like-for-like measure.

| Bench and corner | CPU-seconds before | after |
|---|---|---|
| noise, typical, 16 kicks and 8 bias points (kicks dropped later) | 372.1 | 312.1 |
| pump, typical | 152.3 | 112.9 |
| pump, slow | 138 (CI run at 0a5882e) | 98.8 |
| pump, fast | 150 (CI run at 0a5882e) | 120.9 |

### Noise figures at typical

| Figure | Before | After | Move | A tenth of the margin to 5 ps |
|---|---|---|---|---|
| jitter_ps | 2.7322 | 2.6325 | -0.100 | 0.227 |
| Oscillator devices | 2.598 | 2.495 | -0.103 | 0.240 |
| Bias block | 0.497 | 0.486 | -0.011 | 0.450 |
| Pump | 0.301 | 0.301 | 0 | 0.470 |
| Filter resistor | 0.520 | 0.520 | 0 | 0.448 |
| Divider and PFD | 0.233 | 0.233 | 0 | 0.477 |
| Output path | 0.168 | 0.168 | 0 | 0.483 |
| Reference | 0.140 | 0.140 | 0 | 0.486 |
| vco_phase_noise_1mhz_dbc | -75.29 | -75.58 | -0.29 dB | no row |

Every source moved by less than a tenth of its margin to 5 ps. Against the stretch goal of 3.5 ps, whose margin was 0.768 ps, the jitter moved by 0.100 ps, 13 % of that margin, and the goal is still met with 0.867 ps to spare.

The move comes from the kicks. The 8 bias points alone, with the 20 kicks of the run before, gave 2.7269 ps and an oscillator share of 2.592 ps. With 16 kicks the steady sensitivity read +0.0892 instead of +0.0911 ps per fC, and the mean of the kicked sensitivity over the cycle +0.0295 instead of +0.0544 ps per fC. The kicks do not cover the cycle evenly (with 20 kicks the phases ran from 0.16 to 1.01 of the cycle), so that mean depends on where the kicks land. It is the least settled input of the estimate. No run with more than 20 kicks was made.

### Pump figures

| Corner | static_phase_ps | low3 | high3 | spur_dbc | reset_pulse_ps | updn_ratio | mirror_sigma_pct | held_pulse_mv |
|---|---|---|---|---|---|---|---|---|
| typical, before | 7.067 | -11.284 | 6.444 | -64.67 | 31.20 | 1.0400 | 2.672 | 0.13 |
| typical, after | 7.065 | -11.320 | 6.495 | -64.67 | 31.20 | 1.0400 | 2.672 | 0.13 |
| slow, before | 8.59 | -11.97 | 9.03 | -57.2 | 42.5 | 1.074 | 2.86 | 0.29 |
| slow, after | 8.586 | -12.036 | 9.263 | -57.20 | 42.47 | 1.0743 | 2.855 | 0.29 |
| fast, before | 7.23 | -10.05 | 5.39 | -63.1 | 24.5 | 1.038 | 2.81 | 0.09 |
| fast, after | 7.236 | -10.051 | 5.371 | -63.08 | 24.47 | 1.0376 | 2.806 | 0.09 |

The slow and fast figures before are those of the datasheet: static phase, low3, high3, spur and mirror sigma from the CI run at 0a5882e, and reset pulse, ratio and hold from the run at 003d88f in "Charge pump: mirror set rebuilt as degenerated lvt stacks", whose pump circuit is the same. The largest move is static_phase_high3 at slow, +0.23 ps against a tenth of its margin of 1.10 ps. At typical the buffer offset read 16.390 instead of 16.399 mV, and the switch skew and swing stayed at 3.95 ps and 74.0 %. The match deck did not change, so the ratio and the mirror sigma stay as they were.

## What was tried and dropped

| Change | Result |
|---|---|
| Noise bench with 16 kicks over the cycle instead of 20 (kick run 56.2 to 50.0 ns), with the 8 bias points | jitter 2.6325 ps, 0.100 ps lower, within a tenth of the margin to 5 ps but 13 % of the stretch goal's margin, and below the 20 to 50 kicks that the kit notes give for the impulse sensitivity. The kicked mean sensitivity moved from +0.054 to +0.030 ps per fC, the least settled input. Dropped, so the bench keeps 20 kicks and saves only the frozen bias points. |
| Noise bench with 10 kicks over the cycle, taken as every other kick of the run before, and the frozen deck run again with those weights | jitter 2.6843 ps, oscillator 2.547 ps. Within a tenth of the margin to 5 ps, but far below the 20 to 50 kicks that the kit notes give for the impulse sensitivity, so it was not taken. |
| Pump lock runs without the warm-up cycle, read on the records of the run before the change | phases 0.02 to 0.13 ps higher than from the settled cycles at 0.55 V, so the warm-up cycle stays. |

## Open

The kick run still spends 20 ns of its 50 ns in the five steady current steps, at 200 time steps a cycle. The noise bench's band counts at vmid (39 s) run all 16 bands, while the search reads only five of them. Neither was changed here. At typical the pick is clear, because band 8 counts 291.4 against the target of 288 and band 7 counts 280.4 (the stepped run at vmid before the change), but a search from runs of their own would read the bands differently and was not run. The divider, PFD and output path kick runs (about 100 s together) were not looked at in detail.
