# Block models

The models in this folder are real-number SystemVerilog models of the analog blocks. They close the loop around the control logic in the logic bench (`tb/logic_bench.sv`), and the model bench runs the same bench with parameters that it fits at its corner. Time is in ns with 1 fs precision, so a 200 ps oscillator period is resolved exactly.

| Model | Block | Behaviour |
|---|---|---|
| `vco_model` | vco | Frequency from the band's table at the present vctrl, one half period at a time; starts `vco_start_ns` after enable; after a band change the frequency starts `vco_settle_pct` off its final value and settles exponentially with `vco_settle_ns` |
| `divider_model` | prescaler, program_counter, swallow_counter | pre_clk is the oscillator divided by 4, or by 5 for the first S of every 4 prescaler cycles; fb_clk rises once in N oscillator cycles |
| `pfd_model` | pfd | up and dn rise `pfd_delay_ps` after their edges and clear together `pfd_reset_ps` after both are set; held low while pfd_en is low |
| `charge_pump_model` | charge_pump, cp_buffer | DN current from the band's table, UP as DN times the ratio; each source fades to zero within `pump_headroom_v` of its rail |
| `loop_filter_model` | loop_filter | R in series with C1, and C2, stepped exactly between events with the pump current and preset held; with preset high the charge on both capacitors relaxes to vmid through `filter_preset_ohm` |
| `buffer_model` | cml_to_cmos, duty_detector | Duty from the trim table; duty_hi is high when the duty exceeds the threshold plus the detector's offset, `detector_settle_ns` after a change |
| `clock_gate_model` | clock_gate | Two flops on the oscillator clock and a latch open while the clock is low; every pulse at clk_out is checked against the clock's high time |

The models stop the run with an error, or print one that the bench counts as a failure, when an input leaves its range: vctrl outside 0 to vdd, an oscillator frequency above `prescaler_max_hz`, an unknown band, trim, swallow, up or dn, det_zero raised while det_en is low, or a runt pulse at clk_out.

## Parameter file

The file is named by the plusarg `+params=FILE`. Each line holds one name and one number, separated by spaces, and a line that starts with `#` is a comment. The loader in `model_params.sv` stops the run when a line does not parse, when a key is repeated, missing or unknown, or when the vctrl grid does not rise. `benches/logic_sim.py` reads and writes the same format.

| Key | Unit | Meaning |
|---|---|---|
| `vdd` | V | Supply |
| `vmid` | V | Preset level of vctrl |
| `vctrl_points` | count | Points of the vctrl grid, 2 to 16 |
| `vctrl_<i>` | V | Grid point i, rising with i |
| `vco_hz_<b>_<i>` | Hz | Oscillator frequency at band b and grid point i; 0 where the band does not oscillate |
| `vco_start_ns` | ns | From enable to the first oscillator edge |
| `vco_settle_ns` | ns | Time constant of the frequency's settling after a band change, above 0 |
| `vco_settle_pct` | % | Frequency error just after a band change, f = f_final (1 + vco_settle_pct / 100 · exp(-t / vco_settle_ns)); positive starts high |
| `prescaler_max_hz` | Hz | Highest input frequency of the prescaler |
| `divider_delay_ps` | ps | From an oscillator edge to the pre_clk and fb_clk edges that it makes |
| `pfd_delay_ps` | ps | From an input edge to the rise of up or dn |
| `pfd_reset_ps` | ps | Time up and dn stay high together |
| `pump_dn_amps_<b>_<i>` | A | DN current at band b and grid point i |
| `pump_up_ratio_<b>_<i>` | | UP current over DN current at band b and grid point i |
| `pump_headroom_v` | V | Distance from a rail over which a pump source falls to zero |
| `filter_r_ohm` | Ω | Series resistor |
| `filter_c1_farad` | F | Capacitor in series with the resistor |
| `filter_c2_farad` | F | Capacitor from vctrl to ground |
| `filter_preset_ohm` | Ω | Resistance from an ideal vmid into C1 + C2 while preset is high |
| `duty_pct_<c>` | % | Duty cycle at the converter output at trim code c, 0 to 15 |
| `detector_threshold_pct` | % | Duty at which duty_hi switches with no offset |
| `detector_offset_pct` | % | Detector offset before auto-zero, added to the threshold |
| `detector_residual_pct` | % | Offset left after an auto-zero phase of at least `detector_zero_ns` |
| `detector_zero_ns` | ns | Shortest auto-zero phase that leaves the residual offset |
| `detector_settle_ns` | ns | From a duty or offset change to the new duty_hi |
| `gate_delay_ps` | ps | From the oscillator edge to clk_out |

Tables are linear between grid points and are extended linearly beyond the ends. `tests/cases/model_typical.txt` holds the typical set that the logic bench uses, typed in from the design's targets by `tb/typical_params.py`. `tests/cases/model_fitted_typical.txt`, `model_fitted_slow.txt` and `model_fitted_fast.txt` are the model bench's own fits at each corner, copied by `make fitted-params`, and the logic bench runs its start-ups from ground and its stopped-reference cases with them. The model bench measures every key at its corner, `filter_preset_ohm` from two transistor runs of bias and filter with preset raised and vctrl at either rail (the slower fit), except `vco_settle_ns` and `vco_settle_pct`, which it takes from `SETTLE_NS` and `SETTLE_PCT` in `tb/typical_params.py` and lists among the figures taken from the design targets. They hold the band step bench's fit to the step from code 8 to 0 at typical (1.15 ns and -5.02 %). After a new band step run, put its figures there and run `python3 tb/typical_params.py` to rewrite the typical file.

## Running the start-up

`benches/logic_sim.py` compiles the bench with Icarus into a run folder, once for each set of sources, and runs it.

| Function | Returns |
|---|---|
| `startup(params, nsel, folder)` | From the filter at ground: `lock_time_us` and `gate_open_us` from the reset release, `band`, `vctrl_at_lock`, `failures`, `checks`, and `trace`, a list of (time in µs, vctrl, frequency in Hz) every 32 reference cycles |
| `phase_step(params, nsel, folder)` | `phase_error_ps`, the reference edge minus the nearest feedback edge at each of the 30 reference edges after the reference is delayed by 200 ps in lock, with `edge_times_us` and `failures` |

`params` is a dict of the keys above. `failures` counts the bench's failed checks, the models' errors, and a run that stopped early. From the command line, `python3 benches/logic_sim.py FILE --nsel 3 --folder build/logic_sim` runs the start-up, and `--step` runs the phase step.
