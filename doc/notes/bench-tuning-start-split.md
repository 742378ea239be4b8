# Benches: the start checks leave the tuning bench

The oscillator's start checks run in a bench of their own, `start` (benches/start.py). It restarts every band from a stopped pair at vmid with the core bias cut to 60 % in one transient, and solves the pair's conductance at resonance at each band for the 8 threshold-offset seeds. The tuning bench (benches/tuning.py) keeps the 16 tuning-curve transients and every figure computed from them. Both benches build their decks with benches/oscillator.py, and the start bench takes its seeds and offsets from benches/mismatch.py.

The split matters because signoff runs a bench at every point that one of its rows names. The two slope rows at slow (at -40 C, and with the passives at 0.85) read only the curves, yet each ran the whole tuning bench. The start bench now runs at the three corners and at the fast, hot, low-supply crossing of mismatch_dead_bands_fast_hot_low_supply, and the tuning bench at the three corners and its three crossings, as before.

| Row | Figure | Points |
|---|---|---|
| range_low, range_high, band_overlap (locked) | tuning.f_low_ghz, tuning.f_high_ghz, tuning.overlap_pct | typical, slow, fast |
| search_bottom, search_top, slope_ratio | tuning.search_bottom_pct, tuning.search_top_pct, tuning.slope_ratio | typical, slow, fast |
| slope_ratio_slow_cold, slope_ratio_slow_fast_passives | tuning.slope_ratio | slow at -40 C; slow with rscale and cscale at 0.85 |
| search_bottom_fast_hot_low_supply | tuning.search_bottom_pct | fast at 125 C and 0.665 V |
| weak_bias_dead_bands, mismatch_dead_bands | start.weak_bias_dead_bands, start.mismatch_dead_bands | typical, slow, fast |
| mismatch_dead_bands_fast_hot_low_supply | start.mismatch_dead_bands | fast at 125 C and 0.665 V |

No row of the locked limits reads a figure that moved. The rows, their limits, corners and crossings are unchanged. The bench is listed in the Makefile's `wires` benches, and tools/results.py gives it the schematic as its source. tools/plots.py still draws the curves from tuning.csv in the tuning bench's run folder.

## Runs

Every run below is `signoff sim` on the transistor-level schematic. `--corner typical` alone would also run each crossing row's settings at the typical corner, so the runs name every setting of the point (`--corner typical --at temp=25 --at vdd=0.7 --at rscale=1 --at cscale=1 -j 1`, with the corner's own values). The slow crossings were run with `--corner slow --at temp=-40 --at vdd=0.665 --at rscale=1.15 --at cscale=1.15` and `--corner slow --at temp=125 --at vdd=0.665 --at rscale=0.85 --at cscale=0.85`. The fast crossing was run with `--corner fast --at temp=125 --at vdd=0.665 --at rscale=0.85 --at cscale=0.85`. The bench before the split is commit 0e10594, which is 61aa904 with the part times printed. Neither bench was run at the slow or the fast corner itself.

| Bench | Commit | Point | Curves | Weak-bias run | Mismatch check | Printed CPU s |
|---|---|---|---|---|---|---|
| tuning, before | 0e10594 | typical | 209.1 | 59.9 | 86.8 | 355.7 |
| tuning | 414964f | typical | 225.3 | | | 225.3 |
| start | 414964f | typical | | 81.5 | 87.1 | 168.7 |
| tuning, before | 0e10594 | slow at -40 C | 194.6 | 67.2 | 138.4 | 400.3 |
| tuning, before | 0e10594 | slow, passives at 0.85 | 186.9 | 58.2 | 31.3 | 276.4 |
| tuning | 414964f | slow at -40 C | 153.5 | | | 153.5 |
| tuning | 414964f | slow, passives at 0.85 | 145.5 | | | 145.5 |
| tuning, before | 0e10594 | fast at 125 C and 0.665 V | 174.5 | 53.2 | 41.0 | 268.8 |
| start | 414964f | fast at 125 C and 0.665 V | | 54.3 | 48.2 | 102.5 |

At typical the two new benches print the same lines as the old bench, every figure and table to the printed digit (f_low_ghz 3.0797, f_high_ghz 6.2636, overlap_pct 88.55, search_bottom_pct 12.847, search_top_pct 17.021, slope_ratio 1.119, weak_bias_dead_bands 0, mismatch_dead_bands 0, the weakest band 0 at -1.97 mS), and tuning.csv is the same byte for byte. Their decks differ only in the run folder's path. The printed CPU moved with the load of the machine, and the two new benches together simulate exactly what the old one did at typical.

At the two slow crossings the new tuning bench prints the same curves and figures as the old one (slope_ratio 1.892 at -40 C and 1.291 with the passives at 0.85), and the same tuning.csv. Their 16 decks are the same as the old bench's, with no fallback run in either, so the 21 to 22 % less CPU that the new runs printed for the curves comes from the load of the machine.

At the fast, hot, low-supply crossing the start bench prints the same weak-bias table, conductances and counts as the old bench (weakest band 15 at -0.88 mS, mismatch_dead_bands 0).

The CI run drops the start checks at the two slow crossings, which cost 205.6 and 89.5 CPU seconds in the runs above, about 5 CPU minutes in all. The mismatch check took 31 to 138 s at the four points of the old bench. Every operating point of the check went through dynamic gmin stepping in all four runs, and the cause of the spread was not looked into.
