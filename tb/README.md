# Logic bench

The logic bench closes the control logic's loops around the block models in Icarus and checks every sequence of the start-up, the search, lock detection, the trim and the registers. It uses the typical parameter set `tests/cases/model_typical.txt`, typed in from the design's targets (bands 4 % apart, a gain of 40 % of the band frequency per volt, 32 µA of pump current, 25 kΩ, 2.74 pF and 0.098 pF), and scales it where a case needs other blocks. Nothing in it is measured, so the bench runs once and not at each corner. The model bench runs the same start-up with parameters fitted at its corner.

You run it through the sign-off with `make sim-logic`, or on its own with `make logic`. `tb/run_logic.py --case NAME` runs single cases. The bench prints `cases`, `failures` and `unknown_outputs`, and each failed check by name. A case that cannot run, a model assertion and a run that stops before its end each count as a failure.

## Cases

| Case | Stimulus | Checked |
|---|---|---|
| lock_n16 to lock_n19 | Start-up at N = 16 to 19 | Lock within 3 µs of the reset release, the band nearest the target, vctrl at lock within 0.21 to 0.49 V, S, the gate open, the trimmed duty within half a step of 50 % plus the detector's residual, clk_out at N × 250 MHz, STATUS, an empty ERROR and COUNT at 128 ± 1 |
| reference_high | 300 MHz reference at N = 19 | below_range and its first-error code, the fail state, preset held, pfd_en never high, the gate closed |
| reference_low | 160 MHz reference at N = 16 | above_range, as above |
| no_oscillation | No band oscillates | no_oscillation from the first search count, as above |
| search_code_zero | Bands moved up so that code 0 lies 0.4 % above 16N | Every trial rejected, code 0 counted and chosen, and the lock checks |
| band_gap | Narrow bands, the band above the N = 18 target counting 2 over it and the one below 3.2 % under | The band above is chosen, and vctrl at lock lies within 0.21 to 0.49 V |
| pclk_from_reference | pclk at 125 MHz divided from the reference | No false stopped reference, and the lock checks |
| stop_with_pclk | Reference and a 62.5 MHz pclk divided from it stop for 1 µs in lock | Gate closed within 100 ns and through the stop, the search and lock again after the restart, reference_stopped as the first error |
| stop_own_pclk | Reference stops, pclk runs on | As above, and STATUS and ERROR read during the stop |
| lost_lock | Oscillator moved up 20 % in lock | Gate closed, lost_lock, a new search and lock on a lower band |
| new_divide | N = 19 written while locked at N = 16 | Gate closed within 100 ns of the write, lock at N = 19 |
| two_errors | Pump current cut and the oscillator moved up 1 % in lock | lost_lock, then lock_timeout on the relock; lost_lock stays first; clearing one bit keeps the code, clearing both empties ERROR |
| duty_above_range, duty_below_range | Converter duty moved up 12 % or down 10 % | Trim at code 0 or 15, trim_range, the gate still open |
| frequency_error | Pump current cut and the oscillator 0.2 % fast in lock | Lock lost by the running sum, the gate closed, lost_lock |
| registers | APB accesses with enable low, then a 32-cycle search window | Reset values, read-back, pslverr on an address that is not mapped, lock with the short window |

Two checks run at every falling edge of the reference in every case: pfd_en is low whenever preset is high, and clk_en is low while the sequencer starts or searches. The models report a vctrl outside 0 to vdd, a frequency above the prescaler's rating, unknown codes and runt pulses at clk_out.

The reset test (`reset_test.sv`) holds rst_n low with ref_clk and pclk running and pre_clk stopped, then releases it, and counts every output bit that is X or Z at each of the five register addresses. `synth_check.sh` lints rtl/ with Verilator and synthesises it with Yosys (read_slang), and fails on any error or latch. `make test` runs it.

## Results

From `signoff sim signoff/okegyratorsynth.toml logic --corner typical` of 2026-12-22 (model, typical typed-in parameters):

| Case | Lock from reset | Gate open from reset | Band | vctrl at lock |
|---|---|---|---|---|
| lock_n16 | 1.80 µs | 2.12 µs | 8 | 0.336 V |
| lock_n17 | 1.80 µs | 2.12 µs | 9 | 0.391 V |
| lock_n18 | 1.80 µs | 2.12 µs | 11 | 0.337 V |
| lock_n19 | 1.80 µs | 2.12 µs | 12 | 0.374 V |
| no_oscillation | No band oscillates | no_oscillation from the first search count, as above |
| search_code_zero | 2.20 µs | 2.40 µs | 0 | 0.341 V |
| band_gap | 1.93 µs | 2.12 µs | 11 | 0.318 V |

All 19 cases passed with no failure, and the reset test found no unknown output. The bench took 24 CPU-seconds. With the band search's comparison reversed (`tests/faults/band_search_keeps_high.patch`) the same bench counts 38 failures.
