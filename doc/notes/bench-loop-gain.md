# Benches: the loop gain bench

The loop gain bench (`python3 benches/model.py --gain`) runs the front half of the model bench and stops once the loop figures are known. It measures what the sampled loop model takes at the corner and prints the same five figures as the model bench, from the same code. The rows bandwidth_ends_low_slow_cold and bandwidth_typical read it, so the slow, cold crossing and the pump_mirror_doubled fault no longer run the block measurements and the logic's start-ups that these rows do not use.

## What each mode measures

| Step | Model bench | Loop gain bench (`--gain`) | Loop bench (`--loop`) |
|---|---|---|---|
| Every band at vmid, and the picks | all four ratios | all four ratios | N = 19 |
| Tuning curves | picked bands | picked bands | picked bands |
| Pump sweeps | all 16 bands | picked bands | picked bands |
| PFD timing | yes | no | first edge pair |
| Divider | ratio check and delay | no | delay alone |
| vctrl impedance | yes | yes | yes |
| Loop at the lock points and the range's ends | yes | yes | no |
| Output path start, detector, oscillator start, prescaler | yes | no | no |
| Block models' parameter file | yes | no | yes |
| Logic start-ups | yes | no | no |

The three modes share the functions `pick_bands`, `measure_pumps`, `loop_figures` and `print_loop_figures` in benches/model.py. The loop figures read the pump currents of the picked bands alone, so the loop gain bench sweeps only those, as the loop bench already did. The full bench sweeps all 16 bands, because the block models need a pump table for every band. The pump headroom is worked out from the picked bands in every mode. The printed vmid in the loop gain bench comes from the last picked band's sweep rather than band 15's, and no figure uses it.

The loop model takes the pump current, the fitted filter, the oscillator's gain, the ratio and the reference frequency, and no PFD or divider timing, so the loop gain bench runs neither deck. The runs below still ran both, which took 14 to 18 CPU-seconds a run together with the impedance fit. The change that dropped them was run by its tests with ngspice stubbed and then in a clean-clone CI run. The datasheet's run table comes from the CI run before that change, so its loop_gain times still include both decks.

You can run the bench at one corner with `signoff sim signoff/okegyratorsynth.toml loop_gain --corner typical --at temp=25`. Without the `--at`, signoff sim also runs the slow, cold row's temp = -40 at the typical corner, which doubles the cost.

## Runs

Every run below is `signoff sim signoff/okegyratorsynth.toml BENCH --corner CORNER --at SETTING`, on the schematic, with the loop figures from the model fitted to the schematic benches. Each was run with one or two other benches of this job and other jobs' runs on the machine, so the printed CPU moves by up to a third between runs of the same work (the band counts and curves took 126 to 181 CPU-seconds at typical).

| Bench | Commit | Corner | CPU-seconds | bandwidth_mhz | phase_margin_deg | bandwidth_ends_low_mhz | bandwidth_ends_high_mhz | phase_margin_ends_deg |
|---|---|---|---|---|---|---|---|---|
| model | 61aa904 | typical, temp=25 | 661.3 | 12.576 | 66.65 | 11.687 | 13.231 | 66.49 |
| model | d7249ab | typical, temp=25 | 698.8 | 12.576 | 66.65 | 11.687 | 13.231 | 66.49 |
| loop_gain | d7249ab | typical, temp=25 | 198.2 | 12.576 | 66.65 | 11.687 | 13.231 | 66.49 |
| model | d7249ab | slow, temp=-40 | 577.5 | 9.948 | 68.73 | 5.939 | 11.337 | 66.87 |
| loop_gain | d7249ab | slow, temp=-40 | 207.7 | 9.948 | 68.73 | 5.939 | 11.337 | 66.87 |
| loop_gain with pump_mirror_doubled | d7249ab | typical, temp=25 | 174.5 | 23.671 | 60.65 | 21.969 | 23.326 | 60.90 |

Every figure of the loop gain bench agrees with the model bench's at the same corner to the printed digit. The model bench at 61aa904 and at d7249ab printed the same nine figures at typical (lock_time_us 1.9860, gate_open_us 2.4380, startup_failures 0 and ratio_errors 0 in both).

The fault run copied the work tree to a folder of its own and applied tests/faults/pump_mirror_doubled.patch with `patch -p1`. The row bandwidth_typical was missed there with 23.671 MHz against at most 16 MHz, so the fault is still caught.

| Part of the run | loop_gain, typical | loop_gain, slow, temp=-40 | loop_gain, fault | model, typical (61aa904) |
|---|---|---|---|---|
| Band counts and curves | 169.6 | 175.6 | 146.6 | 126.2 |
| Pump currents | 11.5 | 18.5 | 9.8 | 41.0 |
| PFD, divider and vctrl impedance | 17.0 | 13.6 | 18.0 | 38.2 |
| Block parameters | — | — | — | 453.7 |

## Cost in CI

In the CI run at 0a5882e the model bench at slow and -40 C printed 517 CPU-seconds and the pump_mirror_doubled fault 536. With the rows on the loop gain bench, CI runs the loop gain bench at slow and -40 C (about 210 CPU-seconds) in place of the model bench there, since no other row of the model bench sits at a crossing, and the fault reruns the loop gain bench at typical (about 175 to 200). The model bench still runs at typical for its other rows, and the loop gain bench now runs at typical as well for bandwidth_typical (about 200). On the runs above that saves about 470 CPU-seconds, or 8 CPU-minutes, of the CI total. No row changed its limit, corner or setting, and no figure moved.
