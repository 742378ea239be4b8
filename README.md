# okegyratorsynth

okegyratorsynth is an integer-N clock synthesizer IP for the ASAP7 predictive kit at 0.7 V. From a 250 MHz reference it makes 4.00, 4.25, 4.50 and 4.75 GHz (N = 16 to 19) for the core clock of an accelerator die. Its oscillator is a differential pair of low-voltage active-inductor gyrator cells. Each cell reaches a negative input resistance through its feedback resistor, so the VCO needs no cross-coupled pair. A 4-bit band code switches the feedback resistor bank and the cell bias, and the control voltage vctrl (0.15 to 0.55 V) tunes within a band. The control logic searches the band, detects lock, trims the output duty cycle and opens the clock gate only once the clock is locked and trimmed.

```
 ref_in --> pfd --up/dn--> charge_pump --> vctrl --> vco (2 x gyrator) --outp/outn--+--> cml_to_cmos (trim) --+--> clock_gate --> clk_out
             ^ pfd_en       ^ + cp_buffer    |          ^ band                      |                         |        ^ clk_en
             |              | icp(band)  loop_filter    | ivco                      |                   duty_detector --> duty_hi
             | fb_clk       |         (preset to vmid)  |                           v                    ^ det_en, det_zero
      program_counter <-- prescaler 4/5 <-- cml_to_cmos (divider copy, trim 8) <---+
             ^ swallow_counter --mc--^   +--> pre_clk --> control logic (rtl/): band, swallow, trim, enable, preset,
   bias: icp_ref, ivco_ref, vbn, vmid                                          pfd_en, det_en, det_zero, clk_en
```

The analog part is pre-layout: every block is a hand-written SPICE subcircuit of ASAP7 FinFETs with ideal resistors and capacitors, and nothing is drawn. Each block is one file under `spice/`; `vco.sp`, `divider.sp` and `okegyratorsynth.sp` only place blocks and the wire loads between them. The control logic is synthesisable SystemVerilog under `rtl/` (register map in `rtl/README.md`), and `model/` holds real-number models of the analog blocks for the logic bench.

## Results

Each figure comes from the run named in its row; the datasheet (`doc/datasheet.md`) gives the tuning curves, the lock transient, the drift over temperature and supply, and the CPU time of each bench. "schematic" means the SPICE netlists of the blocks simulated with ngspice, with junction areas from the fin count and estimated wire loads (0.15 fF inside a block, 1 fF between blocks); "model" means the Python loop model fitted to transistor benches; "logic" means the control logic's SystemVerilog bench. "pending" means the row stands in `signoff/pending` with its reason; "not run" means no bench printed the figure in that run.

<!-- results table: written by tools/results.py from the last sign-off run; do not edit by hand -->
| Row | Limit | Typical | Slow | Fast | From | Run |
|---|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.08 | 2.887 | 3.146 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| range_high | at least 4.75 GHz | 6.264 | 5.511 | 6.609 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| band_overlap | at least 30 % | 88.55 | 87.1 | 88.34 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| jitter | at most 5.0 ps | 2.741 | — | — | model estimate | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench noise |
| jitter_stretch (stretch) | at most 3.5 ps | 2.741 | — | — | model estimate | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench noise |
| static_phase_error | at most 20 ps | 5.306 | 9.473 | 5.602 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| reference_spur | at most -32 dBc | — | -62.18 | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| duty_cycle | 48 to 52 % | 50.49 | 49.45 | 50.42 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| duty_cycle_stretch (stretch) | 49 to 51 % | 50.49 | 49.45 | 50.42 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| duty_untrimmed (stretch) | reported | 47.73 | 45.9 | 52.41 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| bandwidth | 8 to 16 MHz | 12.12 | 11.97 | 14.23 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| phase_margin | at least 50 deg | 66.66 | 68.12 | 63.71 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| lock_time | at most 3.0 us | 2.262 | 2.262 | 2.262 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| lock_typical | at most 50 ps | 1.784 | — | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| lock_corners | at most 50 ps | 1.784 | 6.18 | 2.888 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| model_agreement | at most 20 % | 8.45 | 9.123 | 7.482 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| power | at most 13 mW | 1.806 | — | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| gyrator_inductance (stretch) | reported | 2.694 | 2.296 | 2.766 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gyrator |
| gyrator_negative_resistance (stretch) | reported | 0.1195 | 0.1048 | 0.126 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gyrator |
| logic_failures | at most 0 count | 0 | — | — | logic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench logic |
| logic_cases | at least 6 count | 50 | — | — | logic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench logic |
| logic_reset | at most 0 count | 0 | — | — | logic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench logic |
| flow_route | at most 0 count | pending | — | — | layout flow | not run yet |
| flow_antenna | at most 0 count | pending | — | — | layout flow | not run yet |
| flow_setup | at least 0 ns | pending | — | — | layout flow | not run yet |
| flow_hold | at least 0 ns | pending | — | — | layout flow | not run yet |
| search_bottom | at least 0 % | 12.85 | 19.94 | 9.657 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| search_top | at least 0 % | 17.02 | 4.221 | 21.75 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| slope_ratio | at most 1.4 | 1.119 | 1.342 | 1.237 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| weak_bias_dead_bands | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench start |
| mismatch_dead_bands | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench start |
| hold_margin | at least 0 % | 4.861 | 4.619 | 4.511 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench drift |
| order_errors | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gyrator |
| slope_ratio_slow_cold | at most 1.4 | — | 1.892 (temp=-40) | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| slope_ratio_slow_fast_passives | at most 1.4 | — | 1.291 (cscale=0.85 rscale=0.85) | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| search_bottom_fast_hot_low_supply | at least 0 % | — | — | 2.34 (temp=125 vdd=0.665) | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench tuning |
| mismatch_dead_bands_fast_hot_low_supply | at most 0 count | — | — | 0 (temp=125 vdd=0.665) | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench start |
| settle_margin | at least 0 % | 217.7 | 220.8 | 68.23 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench band_step |
| confirm_errors | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| duty_cycle_low3 | at least 48 % | 49.16 | 48.85 | 49.38 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| duty_cycle_high3 | at most 52 % | 51.08 | 50.93 | 50.96 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| duty_cycle_slow_fast_passives | 48 to 52 % | — | 49.55 (cscale=0.85 rscale=0.85) | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench buffer |
| bandwidth_ends_low_slow_cold | at least 8 MHz | — | 5.507 (temp=-40) | — | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop_gain |
| bandwidth_typical | 8 to 16 MHz | 12.12 | — | — | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop_gain |
| bandwidth_ends_low | at least 8 MHz | 10.57 | 8.648 | 13.25 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| bandwidth_ends_high | at most 16 MHz | 14.18 | 12.1 | 14.27 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| phase_margin_ends | at least 50 deg | 66.12 | 68.07 | 63.85 | model | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| ratio_errors | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| preset_margin | at least 0 % | 118.1 | 58.18 | 213.4 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench model |
| linear_model_agreement | at most 10 % | 6.024 | 7.163 | 7.414 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| model_agreement_small_step | at most 20 % | 4.96 | 6.779 | 18.77 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| linear_model_agreement_small_step | at most 10 % | 4.241 | 3.586 | 11.74 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench loop |
| reset_pulse | at most 50 ps | — | 35.31 | — | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| pump_ratio | at most 1.3 | 1.04 | 1.074 | 1.038 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| pfd_hold | at most 35 mV | 0.01 | 0.23 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| static_phase_low3 | at least -20 ps | -7.766 | -17.48 | -6.421 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| static_phase_high3 | at most 20 ps | 8.259 | 11.93 | 8.285 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench pump |
| runt_pulses | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gate |
| gate_closed_pulses | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gate |
| gate_missing_pulses | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gate |
| gate_early_pulses | at most 0 count | 0 | 0 | 0 | schematic | CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-25 at dfad37c, bench gate |
<!-- end of results table -->

With 60 minutes of wall time the buffer bench ran at every corner in the CI run at dfad37c, whose duty figures equal those of the CI run at 28eee2b with the same output path.

## Using the project

You need the tools of this machine's image on `PATH`: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog, Verilator, Yosys and `signoff`, the sign-off command. `signoff` is a tool that the project needs but does not contain: it judges every row against the locked limits, and only its last line `SIGNOFF PASS` means signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `.ci/run` | Installs the packages and a Python environment, runs `make test`, then the whole sign-off, and prints `signoff/pending` |
| `make test` | Runs the project's own tests (pytest), the Icarus reset test, the Verilator lint and the Yosys synthesis check |
| `make` | Runs the whole sign-off and rewrites the results table above |
| `make sim-BENCH` | Runs one bench at the typical corner, for example `make sim-tuning` |
| `make logic` | Runs the control logic's bench around the typical models, without the sign-off |
| `make drift` | Runs the drift bench at the three corners |
| `make fitted-params` | Runs the model bench at the three corners and copies its fitted parameters into the logic bench's corner sets in `tests/cases`; run it after a change to a block that the models fit |
| `make plots` | Redraws the datasheet's plots from the last sign-off run |
| `make -j 3 wires` | Runs every bench with doubled wire loads, three benches at a time and outside CI, and rewrites the datasheet's margin table from that run and the last sign-off run (`make wires-table` rewrites the table alone; WIRES_BASE names the sign-off values) |

On a fresh machine, `.ci/run` sets everything up; afterwards `make` and `make test` work in the environment it leaves in `build/venv` (`source build/venv/bin/activate`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | Block subcircuits and the junction rule (`junction.inc`) |
| `benches/` | Bench scripts and decks, and the Python loop model |
| `rtl/` | Control logic |
| `model/` | Real-number models of the analog blocks |
| `tb/` | Logic bench, reset test and synthesis check |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the project's own measurements and netlist rules, logic cases and planted faults |
| `doc/` | Design review table, datasheet and notes on design failures |
| `tools/` | The results-table, margin-table and plot writers |
