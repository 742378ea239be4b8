# Logic bench

The logic bench closes the control logic's loops around the block models in Icarus and checks every sequence of the start-up, the search, lock detection, the trim and the registers. It uses the typical parameter set `tests/cases/model_typical.txt`, typed in from the design's targets (bands 4 % apart, a gain of 40 % of the band frequency per volt, 32 µA of pump current, 25 kΩ, 2.74 pF and 0.098 pF, and an oscillator that settles from 5.02 % low with a 1.15 ns time constant after a band change, as the band step bench's typical run gave for the step from code 8 to 0), and scales it where a case needs other blocks. The cases that start with the filter at ground or stop the reference in lock also run with the model bench's own fits at each corner, `tests/cases/model_fitted_typical.txt`, `model_fitted_slow.txt` and `model_fitted_fast.txt`, which `make fitted-params` writes from a model bench run at the three corners and which name the commit of that run. Write them again after a change to a block that the models fit. The bench runs once and not at each corner, and the model bench runs the start-up with parameters that it fits in the same run.

You run it through the sign-off with `make sim-logic`, or on its own with `make logic`. `tb/run_logic.py --case NAME` runs single cases. The bench prints `cases`, `failures` and `unknown_outputs`, and each failed check by name. A case that cannot run, a model assertion and a run that stops before its end each count as a failure.

## Cases

| Case | Stimulus | Checked |
|---|---|---|
| lock_n16 to lock_n19 | Start-up at N = 16 to 19 | Lock within 3 µs of the reset release, the band nearest the target, vctrl at lock within 0.21 to 0.49 V, S, the gate open, the trimmed duty within half a step of 50 % plus the detector's residual, clk_out at N × 250 MHz, STATUS, an empty ERROR and COUNT at 128 ± 1 |
| reference_high | 300 MHz reference at N = 19 | below_range and its first-error code, the fail state, preset held, pfd_en never high, the gate closed |
| reference_low | 160 MHz reference at N = 16 | above_range, as above |
| no_oscillation | No band oscillates | no_oscillation from the first search count, as above |
| search_code_zero | Bands moved up so that code 0 lies 0.4 % above 16N | Every trial rejected, code 0 counted and chosen, and the lock checks |
| search_code_one | Bands moved up so that code 1 lies 1.5 % above 16N and code 0 below it | Code 0 counted, code 1 chosen and verified, and the lock checks; the longest search |
| band_gap | Narrow bands, the band above the N = 18 target counting 2 over it and the one below 3.2 % under | The band above is chosen, and vctrl at lock lies within 0.21 to 0.49 V |
| settle_tie | Bands 10 and 11 at exactly 280 and 295 counts of the N = 18 target's 288, the oscillator started at 20.3 ns | Band 11, the nearer by one count, is chosen, and the lock checks |
| pclk_from_reference | pclk at 125 MHz divided from the reference | No false stopped reference, and the lock checks |
| stop_with_pclk | Reference and a 62.5 MHz pclk divided from it stop for 1 µs in lock | Gate closed within 100 ns and through the stop, the search and lock again after the restart, reference_stopped as the first error |
| stop_own_pclk | Reference stops, pclk runs on | As above, and STATUS and ERROR read during the stop |
| lost_lock | Oscillator moved up 20 % in lock | Gate closed, lost_lock, a new search and lock on a lower band |
| new_divide | N = 19 written while locked at N = 16 | Gate closed within 100 ns of the write, lock at N = 19 |
| two_errors | Pump current cut and the oscillator moved up 1 % in lock | lost_lock, then lock_timeout on the relock; lost_lock stays first; clearing one bit keeps the code, clearing both empties ERROR |
| duty_above_range, duty_below_range | Converter duty moved up 12 % or down 10 % | Trim at code 0 or 15, trim_range, the gate still open |
| duty_code15_at_50 | Converter duty moved so that code 15 gives 50.0 % | Trim at code 15 with the duty at 50.0 %, trim_range raised (the duty may lie up to a step below 50 %), the gate still open |
| frequency_error | Pump current cut and the oscillator 0.2 % fast in lock | Lock lost by the running sum, the gate closed, lost_lock |
| registers | APB accesses with enable low, then a 32-cycle search window | Reset values, read-back, pslverr on an address that is not mapped, lock with the short window |
| override_stop | Gate override written in lock at N = 17, the reference stopped for 1 µs and started again, then the override cleared | Gate closed within 100 ns, a new search and lock, the gate open again and still open 5 µs after the restart, STATUS.clk_en equal to the pin, the gate still open after the override is cleared, reference_stopped first; then the override set with N = 19 and cleared during the search, the gate open until then, closed within 100 ns of the write, and the lock checks at N = 19 |
| write_search_trial, write_search_verify | SEARCH written from a 64 to a 32-cycle window during trial band 6 or during the verify count at N = 16, then N = 17 written | The write lands in that count; one search of 64-cycle windows, band 8, the lock checks and an empty ERROR; the search for N = 17 counts 32-cycle windows and locks |
| write_band_trial, write_band_verify | Band override to band 10 written at the same moments, then N = 17 | No new search, band 8 and the lock checks; the search for N = 17 takes band 10 and locks |
| write_trim_trial, write_trim_verify | Trim override to code 3 written at the same moments, then N = 17 | The trim is searched and the lock checks pass; after N = 17 the trim is 3 |
| stop_in_verify | Reference stopped for 1 µs with three reference edges of the verify count left, N = 18 | A new search, lock on the nearest band (11), reference_stopped alone in ERROR |
| stop_verify_end | The same with one edge left | As above |
| glitch_in_verify | A 20 ns stop with three edges left, shorter than the watches' timeouts | The count is taken again, lock on band 11 and an empty ERROR |
| short_stop_in_verify | The reference held 12 ns with ten edges of the verify count left at N = 16, one period of 12.1 ns | The count is taken again, lock on band 8 and an empty ERROR |
| reset_in_lock | rst_n pulled low for 21 ns between reference edges in lock at N = 18 | clk_en and enable low and preset high within 1 ns, reset values in CTRL, STATUS and ERROR, no start until CTRL is written, then the lock checks |
| reset_while_stopped | Reference stopped in lock at N = 19, rst_n pulled low 300 ns into the stop, the reference started 700 ns after the release | clk_en and enable low at once, reset values and no unknown bit in CTRL, STATUS and the analog controls, then the lock checks after a new start |
| stop_in_acquire | Reference stopped for 500 ns 100 ns into the acquisition, N = 17 | The lock checks after the restart, and no error but reference_stopped or lost_lock |
| glitch_in_lock | A 20 ns stop 300 ns after lock | As above |
| enable_toggle | Enable cleared 700 ns into the search and set again 200 ns later | The lock checks and an empty ERROR |
| power_up_n16_CORNER, power_up_n19_CORNER | Start-up at N = 16 and 19 with the filter at ground, as from a supply that has just come up, with the models fitted at typical, slow and fast | The lock checks |
| stop_300ns_CORNER, stop_2us_CORNER | Reference stopped for 0.3 or 2 µs 300 ns after lock at N = 18, with the models fitted at each corner | As stop_in_acquire |

Three checks run at every falling edge of the reference in every case: pfd_en is low whenever preset is high, clk_en is low while the sequencer starts or searches, and clk_en is high only in lock with the trim done. The last two do not apply while the gate override is set. The models report a vctrl outside 0 to vdd, a frequency above the prescaler's rating, unknown codes and runt pulses at clk_out.

Every case also times each search window from the band change at the VCO model to the first pre_clk edge that the window counts, found from the prescaler counter's value at the window's start. The check window_open fails when any window opens sooner than `WINDOW_OPEN_CYCLES` reference periods after its band change. `run_logic.py` reads that number from `rtl/band_search.sv` with the pattern `localparam\b[^;]*\bWINDOW_OPEN_CYCLES\s*=\s*(?:\d+'d)?(\d+)`, which the band step bench uses too, and the check window_open_parameter compares it with the value in the simulation. Limits on a relock, where the specification sets none, are the sequencer's `PRESET_CYCLES`, the longest search at that number (six windows of 64 cycles, each after its wait) and 2 µs, so a new value needs no other change. As each window opens, the check window_vctrl also reads the counted band's frequency at the filter model's vctrl, and fails when it lies more than 1/1024 from the band's frequency at vmid. A search that starts before preset has brought vctrl back to vmid fails it.

The reset test (`reset_test.sv`) holds rst_n low with ref_clk and pclk running and pre_clk stopped, then releases it, and counts every output bit that is X or Z at each of the five register addresses. `synth_check.sh` lints rtl/ with Verilator and synthesises it with Yosys (read_slang), and fails on any error or latch. `make test` runs it.

## Results

From `python3 tb/run_logic.py --folder build/logic` on 32c0f02 with the fitted sets that `make fitted-params` wrote from it (model; typed-in typical parameters, and the model bench's fits at each corner for the power_up and stop cases; `WINDOW_OPEN_CYCLES` = 5, `PRESET_CYCLES` = 104):

| Case | Lock from reset | Gate open from reset | Band | vctrl at lock | Earliest window opening |
|---|---|---|---|---|---|
| lock_n16 | 2.13 µs | 2.71 µs | 8 | 0.336 V | 20.1 ns |
| lock_n17 | 2.23 µs | 2.68 µs | 9 | 0.392 V | 20.2 ns |
| lock_n18 | 2.10 µs | 2.68 µs | 11 | 0.336 V | 20.1 ns |
| lock_n19 | 2.26 µs | 2.71 µs | 12 | 0.374 V | 20.1 ns |
| search_code_zero | 2.52 µs | 2.97 µs | 0 | 0.341 V | 20.1 ns |
| search_code_one | 2.55 µs | 3.00 µs | 1 | 0.315 V | 20.1 ns |
| band_gap | 2.23 µs | 2.68 µs | 11 | 0.318 V | 20.0 ns |
| settle_tie | 2.10 µs | 2.68 µs | 11 | 0.294 V | 20.2 ns |
| pclk_from_reference | 2.23 µs | 2.68 µs | 9 | 0.392 V | 20.3 ns |
| power_up_n16_typical | 2.26 µs | 2.71 µs | 4 | 0.341 V | 20.1 ns |
| power_up_n19_typical | 2.13 µs | 2.71 µs | 10 | 0.341 V | 20.1 ns |
| power_up_n16_slow | 2.23 µs | 2.68 µs | 7 | 0.353 V | 20.1 ns |
| power_up_n19_slow | 2.26 µs | 2.71 µs | 14 | 0.325 V | 20.0 ns |
| power_up_n16_fast | 2.26 µs | 2.71 µs | 2 | 0.383 V | 20.2 ns |
| power_up_n19_fast | 2.13 µs | 2.71 µs | 8 | 0.375 V | 20.2 ns |

After a stop of 0.3 or 2 µs in lock the loop locks again on the nearest band 2.14 to 2.27 µs after the reference returns at every corner (band 8, 12 and 6 at typical, slow and fast). Every window of every case opened with the counted band within 0.002 % of its vmid frequency.

All 50 cases passed with no failure, and the reset test found no unknown output. The bench took 234 CPU-seconds on this host. With `WINDOW_OPEN_CYCLES` set to 24 or more, search_code_one misses the 3 µs lock time (logic bench on a copy of 32c0f02 with that one number changed). The CI run's fault run applies the band search's reversed comparison (`tests/faults/band_search_keeps_high.patch`) and counts the bench's failures; the datasheet gives its figure.
