# okegyratorsynth

okegyratorsynth is an integer-N clock synthesizer IP for the ASAP7 predictive kit at 0.7 V. From a 250 MHz reference it makes 4.00, 4.25, 4.50 and 4.75 GHz (N = 16 to 19) for the core clock of an accelerator die. Its oscillator is a differential pair of low-voltage active-inductor gyrator cells. Each cell reaches a negative input resistance through its feedback resistor, so the VCO needs no cross-coupled pair. A 4-bit band code switches the feedback resistor bank and the cell bias, and the control voltage vctrl (0.15 to 0.55 V) tunes within a band.

```
 ref_in --> pfd --up/dn--> charge_pump --> vctrl --> vco (2 x gyrator) --outp/outn--+--> cml_to_cmos (trim) --> clk_out
             ^ pfd_en       ^ + cp_buffer    |          ^ band                      |            |
             |              | icp      loop_filter      | ivco                      |      duty_detector --> duty_hi
             | fb_clk       |         (preset to vmid)  |                           v
      program_counter <-- prescaler 4/5 <-- cml_to_cmos (divider copy, trim 8) <---+
             ^ swallow_counter --mc--^   +--> pre_clk
   bias: icp_ref, ivco_ref, vbn, vmid
```

The design is pre-layout: every block is a hand-written SPICE subcircuit of ASAP7 FinFETs with ideal resistors and capacitors, and nothing is drawn. Each block is one file under `spice/`; `vco.sp`, `divider.sp` and `okegyratorsynth.sp` only place blocks and the wire loads between them.

## Results

Each figure comes from the run named in its row. A figure of a transistor bench comes from the schematic netlists simulated with ngspice, with junction areas from the fin count and estimated wire loads (0.15 fF inside a block, 1 fF between blocks). "pending" means the row stands in `signoff/pending` with its reason; "not run" means no bench printed the figure in that run.

<!-- results table: written by tools/results.py from the last sign-off run; do not edit by hand -->
<!-- end of results table -->

## Using the project

You need the tools of this machine's image on `PATH`: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off command. `signoff` judges every row against the locked limits; only its last line `SIGNOFF PASS` means signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `.ci/run` | Installs the packages and a Python environment, runs `make test`, then the whole sign-off, and prints `signoff/pending` |
| `make test` | Runs the project's own tests (pytest) |
| `make` | Runs the whole sign-off and rewrites the results table above |
| `make sim-BENCH` | Runs one bench at the typical corner, for example `make sim-tuning` |

On a fresh machine, `.ci/run` sets everything up; afterwards `make` and `make test` work in the environment it leaves in `build/venv` (`source build/venv/bin/activate`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | Block subcircuits and the junction rule (`junction.inc`) |
| `benches/` | Bench scripts and decks; `benches/standins/` holds the behavioural stand-ins of the oscillator, dividers, PFD and pump |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the project's own measurements and netlist rules |
| `doc/` | Design review table, datasheet and notes on design failures |
| `tools/` | The results-table writer |
