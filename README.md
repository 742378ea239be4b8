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
| range_low | at most 4.0 GHz | 2.68 | 2.306 | 2.991 | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench tuning |
| range_high | at least 4.75 GHz | 5.603 | 4.621 | 6.523 | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench tuning |
| band_overlap | at least 30 % | 51.47 | -100 | 61.55 | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench tuning |
| jitter | at most 5.0 ps | pending | — | — | model estimate | not run yet |
| jitter_stretch (stretch) | at most 3.5 ps | not run | — | — | model estimate | not run yet |
| static_phase_error | at most 20 ps | pending | pending | pending | transistors | not run yet |
| reference_spur | at most -32 dBc | — | pending | — | transistors | not run yet |
| duty_cycle | 48 to 52 % | pending | pending | pending | transistors | not run yet |
| duty_cycle_stretch (stretch) | 49 to 51 % | not run | not run | not run | transistors | not run yet |
| duty_untrimmed (stretch) | reported | not run | not run | not run | transistors | not run yet |
| bandwidth | 8 to 16 MHz | pending | pending | pending | model | not run yet |
| phase_margin | at least 50 deg | pending | pending | pending | model | not run yet |
| lock_time | at most 3.0 us | pending | pending | pending | model | not run yet |
| lock_typical | at most 50 ps | 4.681 | — | — | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench loop |
| lock_corners | at most 50 ps | pending | pending | pending | transistors | not run yet |
| model_agreement | at most 20 % | pending | pending | pending | transistors | not run yet |
| power | at most 13 mW | 1.574 | — | — | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench loop |
| gyrator_inductance (stretch) | reported | 2.433 | 2.05 | 2.506 | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench gyrator |
| gyrator_negative_resistance (stretch) | reported | 0.1638 | 0.137 | 0.1832 | transistors | CI run (.ci/run on a clean clone) of 2026-12-21 at 6ebf868, bench gyrator |
| logic_failures | at most 0 count | pending | — | — | logic | not run yet |
| logic_cases | at least 6 count | pending | — | — | logic | not run yet |
| logic_reset | at most 0 count | pending | — | — | logic | not run yet |
| flow_route | at most 0 count | pending | — | — | layout flow | not run yet |
| flow_antenna | at most 0 count | pending | — | — | layout flow | not run yet |
| flow_setup | at least 0 ns | pending | — | — | layout flow | not run yet |
| flow_hold | at least 0 ns | pending | — | — | layout flow | not run yet |
<!-- end of results table -->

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
| `make plots` | Redraws the datasheet's plots from the last sign-off run |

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
| `tools/` | The results-table and plot writers |
