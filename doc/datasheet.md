# okegyratorsynth datasheet

okegyratorsynth multiplies a 250 MHz reference by N = 16 to 19 to make 4.00 to 4.75 GHz on ASAP7 at 0.7 V. It is a schematic design: every analog block is transistors with ideal resistors and capacitors, and no layout exists. The control logic searches the band, detects lock, trims the duty cycle and opens the output gate once the clock is locked and trimmed. `signoff/pending` lists every row and part not met yet.

Every figure below names its run. "Schematic" figures come from the block netlists simulated with ngspice (BSIM-CMG through OSDI), with junction areas from the fin count and estimated wire loads; "model" figures come from the Python loop model fitted to those benches at the corner. Unless a paragraph names another run, the figures come from the CI run (`.ci/run` on a clean clone with an empty HOME) of 2026-12-22 at commit 4370b41. In that run the pump bench stopped at the fast corner, which the next commit mends, so the README results table, written from the final CI run, is the reference for every row.

## Ports of the analog top

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.665 to 0.735 V |
| ref_in | in | 250 MHz CMOS reference |
| clk_out | out | gated CMOS clock, loaded by BUFx12f_ASAP7_75t_R and 1 fF |
| pre_clk | out | prescaler output, for the logic's band search |
| duty_hi | out | duty detector decision, high above half a trim step over 50 % |
| band0 to band3 | in | band code, band0 the least significant bit, code 0 the slowest |
| swallow0, swallow1 | in | swallow count S, N = 16 + S |
| trim0 to trim3 | in | duty trim, offset binary, 8 neutral, a higher code gives a higher duty |
| enable | in | bias and oscillator on |
| preset | in | ties vctrl to vmid |
| pfd_en | in | releases the PFD; low holds up and dn low |
| det_en, det_zero | in | detector on; detector auto-zero phase |
| clk_en | in | opens the clock gate, asynchronous |

The control logic's ports and registers are given in `rtl/README.md`.

## Oscillator

Each gyrator cell has a common-source transistor from its inductor node x to node1 and a source follower from node2 back to x. The feedback resistor bank runs from node1 to node2, and its delay turns the cell's input resistance negative near the tank's resonance, so the pair needs no cross-coupled transistors. The two cells share their tail, and a constant-gm reference biases them, which holds their gm over temperature and supply. Each load gate follows its own node1 at DC and is tied to the other cell's at the oscillation frequency, so threshold offsets between the cells cannot split the pair. Band bits short segments of the feedback resistor and add tail current. vctrl tunes through groups of varactors of four threshold flavours, which keep the slope even over 0.15 to 0.55 V. The tail and follower mirrors take their gate voltage through 10 kOhm and 2 pF filters, which keep the reference's noise away from x.

| Corner | Lowest | Highest | Smallest overlap | Worst slope ratio | hold_margin |
|---|---|---|---|---|---|
| typical | 3.08 GHz | 6.26 GHz | 88.6 % | 1.12 | 4.9 % |
| slow | 2.89 GHz | 5.51 GHz | 87.1 % | 1.34 | 4.6 % |
| fast | 3.15 GHz | 6.61 GHz | 88.3 % | 1.24 | 4.5 % |

Tuning and drift benches, schematic. With 8 mismatch seeds every band starts at vmid with the core bias cut to 60 % at the three corners (mismatch_dead_bands = 0). At slow and -40 C the slope ratio is 1.89, above the 1.4 of the plan; this is listed as out of reach.

![Tuning curves, drawn by tools/plots.py from the CI run](tuning_curves.png)

## Loop

The pump current follows 1/(Kvco/f) of each band code, about 36 uA at code 0 at typical. The filter is 12.5 kOhm in series with 5.48 pF, with 62 fF at vctrl, and the varactors bring the total to about 195 fF.

| Corner | Bandwidth at lock | Bandwidth at the range's ends | Phase margin | Lock time | Lock error | Model agreement |
|---|---|---|---|---|---|---|
| typical | 11.8 MHz | 11.1 to 12.2 MHz | 60.4 deg | 1.93 us | 3.8 ps | 3.0 % |
| slow | 11.6 MHz | 8.7 to 10.8 MHz | 61.9 deg | 1.93 us | 2.5 ps | 3.8 % |
| fast | 14.4 MHz | 13.0 to 14.7 MHz | 56.4 deg | 1.93 us | 1.2 ps | 2.7 % |

Bandwidth, margin and lock time come from the model bench (model); lock error and agreement from the loop bench (schematic, N = 19, the largest phase error over the 20 reference cycles before a 200 ps phase step, 200 ns after the loop closes). Power at typical is 1.78 mW (loop bench, schematic). The bandwidth column gives the worst lock point of N = 16 to 19.

![Lock transient, drawn by tools/plots.py from the CI run](lock_transient.png)

## Noise and jitter

Integrated jitter at 4.5 GHz from 10 kHz to 100 MHz is 3.11 ps rms at typical, against 5 ps and the stretch goal of 3.5 ps (noise bench in the CI run of 2026-12-22 at commit 4370b41, schematic and model). It is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It is never the jitter of a noiseless run.

| Source | Jitter (ps rms) | Budget of the plan (ps rms) |
|---|---|---|
| Oscillator devices | 2.96 | 2.1 |
| Bias block, through the oscillator | 0.57 | with the pump |
| Pump, its buffer amplifier and its bias | 0.32 | 1.0 with the filter resistor |
| Filter resistor | 0.60 | |
| Divider and PFD | 0.24 | 0.9 with the output path |
| Output path | 0.17 | |
| Reference, taken as -150 dBc/Hz | 0.15 | 0.2 |
| Root sum of squares | 3.11 | 2.5 |

The oscillator running free reaches -75.3 dBc/Hz at 1 MHz (band 8 at vctrl 0.339 V), 5 dB above the -80 dBc/Hz that the plan's budget gives it. The loop removes most of that, and the oscillator's share of the jitter comes mainly from offsets near and above the loop bandwidth.

![Phase noise by source, drawn by tools/plots.py from the noise run above](phase_noise.png)

The bench works in four steps:
1. It picks the band that the logic's search takes for N = 18 and the vctrl of 4.5 GHz, then kicks outp with 20 charges of 0.5 fC of alternating sign, spread over one cycle, in one transient (trap, 200 steps a cycle). The edge shift of each kick gives the impulse sensitivity. Steady current steps into outp, in the same run, give the sensitivity to slow noise.
2. It freezes the oscillator at 16 bias points of its cycle. outp and outn are held by sources at their transient voltages, and the inner nodes of each cell are fed through chokes. A noise analysis (without KLU) takes the noise current into the held outputs, weighted by the sensitivity. Noise near the carrier is taken at 4.5 GHz through the sensitivity less its mean, and noise at the offset through the steady sensitivity, with the cell at its average bias.
3. It takes the pump, its buffer amplifier and the filter with vctrl held at the lock point, with both switches off and with both on, weighted by the share of the cycle that the PFD's reset pulse holds them on (0.76 %).
4. It kicks the switching nodes of the divider, the PFD and the output path along their edges, and takes their noise at bias points 2 ps apart along each edge. It then combines every source with the loop's transfers at the lock point (11.8 MHz, 60.4 deg in that run). The bench took 782 CPU-seconds.

The estimate leaves out the following:
- Flicker noise is averaged in power over the bias points, which overstates its upconversion.
- Slow changes of a varactor gate's bias move the frequency directly, as vctrl does. That path is not in the frozen analysis. A hand estimate for the largest group (x_top, fed through 40 kOhm) gives about -117 dBc/Hz at 10 MHz.
- The noise of the converter's input resistors, about 0.3 ps at clk_out by a separate noise run, and of the divider's own converter copy, about 0.3 ps by a hand estimate, are not in the figure. With them the divider, PFD and output path come to about 0.5 ps, and the root sum of squares to about 3.2 ps.

## Output path

After trim the duty cycle at clk_out lies within 49.39 to 50.39 % at every corner with 8 mismatch seeds (buffer bench, schematic); untrimmed it lies between 45.7 % (slow) and 52.5 % (fast). The clock gate passes no runt, closed or missing pulse at the three corners (gate bench, schematic).

## Crossings

Each block's shortest bench was run once, outside CI, at the four crossings of the specification's ranges below, on the design of commit ca6caff (`signoff sim signoff/okegyratorsynth.toml BENCH --corner C --at ... -j 3`, 2026-12-22). Gyrator, tuning, gate, buffer and pump figures come from the schematic, and the model bench's loop figures from the model fitted to the schematic at the same point. The tuning bench runs in CI at slow and cold and at slow with the passives at 0.85, so it ran here at the other two crossings. "—" marks a row that belongs to another crossing.

| Crossing | Settings |
|---|---|
| slow_cold | ss, 0.665 V, -40 C, passives 1.15 |
| fast_hot_low_supply | ff, 0.665 V, 125 C, passives 0.85 |
| slow_fast_passives | ss, 0.665 V, 125 C, passives 0.85 |
| fast_slow_passives | ff, 0.735 V, -40 C, passives 1.15 |

| Bench | Row | Limit | slow_cold | fast_hot_low_supply | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| gyrator | gyrator_inductance | reported | 3.0964 reported | 1.9968 reported | 2.1594 reported | 3.0152 reported |
| gyrator | gyrator_negative_resistance | reported | 0.114 reported | 0.1163 reported | 0.0954 reported | 0.1133 reported |
| gyrator | order_errors | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| tuning | range_low | at most 4 GHz | not run here | 3.3614 met | not run here | 2.4674 met |
| tuning | range_high | at least 4.75 GHz | not run here | 6.7333 met | not run here | 5.317 met |
| tuning | band_overlap | at least 30 % | not run here | 90.9 met | not run here | 85.39 met |
| tuning | search_bottom | at least 0 % | not run here | 2.34 met | not run here | 34.194 met |
| tuning | search_top | at least 0 % | not run here | 21.244 met | not run here | 0.666 met |
| tuning | slope_ratio | at most 1.4 | not run here | 1.241 met | not run here | 1.272 met |
| tuning | weak_bias_dead_bands | at most 0 count | not run here | 0 met | not run here | 0 met |
| tuning | mismatch_dead_bands | at most 0 count | not run here | 0 met | not run here | 0 met |
| tuning | slope_ratio_slow_cold | at most 1.4 | not run here | — | — | — |
| tuning | slope_ratio_slow_fast_passives | at most 1.4 | — | — | not run here | — |
| gate | runt_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| gate | gate_closed_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| gate | gate_missing_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| buffer | duty_cycle | at least 48, at most 52 % | no value | 50.3522 met | 49.4555 met | no value |
| buffer | duty_cycle_stretch | at least 49, at most 51 % | no value | 50.3522 met | 49.4555 met | no value |
| buffer | duty_untrimmed | reported | no value | 46.4546 reported | 45.887 reported | no value |
| buffer | confirm_errors | at most 0 count | no value | 0 met | 0 met | no value |
| buffer | duty_cycle_slow_fast_passives | at least 48, at most 52 % | no value | — | 49.4555 met | no value |
| pump | static_phase_error | at most 20 ps | 7.34 met | 7.804 met | 6.66 met | 8.267 met |
| pump | reference_spur | at most -32 dBc | -69.05 met | -52.2 met | -55.02 met | -64.37 met |
| pump | reset_pulse | at most 50 ps | 37.1 met | 29.83 met | 41.19 met | 25.42 met |
| pump | pump_ratio | at most 1.3 | 1.1898 met | 1.1428 met | 1.138 met | 1.2057 met |
| pump | pfd_hold | at most 35 mV | 0.03 met | 0.42 met | 0.3 met | 0.08 met |
| model | bandwidth | at least 8, at most 16 MHz | 9.379 met | 14.931 met | 12.735 met | 13.912 met |
| model | phase_margin | at least 50 deg | 63.26 met | 56.34 met | 58.65 met | 57.79 met |
| model | lock_time | at most 3 us | 1.926 met | 2.202 met | 1.926 met | 1.926 met |
| model | bandwidth_ends_low_slow_cold | at least 8 MHz | 5.695 **missed** | — | — | — |
| model | bandwidth_ends_low | at least 8 MHz | 5.695 **missed** | 12.145 met | 9.788 met | 12.121 met |
| model | bandwidth_ends_high | at most 16 MHz | 10.45 met | 13.062 met | 10.664 met | 13.695 met |
| model | phase_margin_ends | at least 50 deg | 62.95 met | 57.31 met | 58.6 met | 58.05 met |
| model | ratio_errors | at most 0 count | 0 met | 0 met | 0 met | 0 met |

Each case that failed at a crossing on the way is now a row of the configuration with its `at` and corner, or an open item:
- At slow and cold the loop's bandwidth at vctrl = 0.55 V is 5.7 MHz, because the tuning curves flatten at the top there (row bandwidth_ends_low_slow_cold, open, with slope_ratio_slow_cold out of reach).
- At slow with the passives at 0.85 a bias core offset once stopped the oscillator. The core pair now has four times its fins (row duty_cycle_slow_fast_passives, met).
- At fast, hot and low supply band 0 once ran too fast for the band search's reach, and band 15 once failed to start with two mismatch seeds. The larger tank capacitor and the bias core mend cleared both (rows search_bottom_fast_hot_low_supply and mismatch_dead_bands_fast_hot_low_supply).
- At fast, hot and low supply the buffer bench's confirming run read the detector too early; it now reads later (row confirm_errors).
- At slow and cold, and at fast with the passives at 1.15, the buffer bench stopped because ngspice found no operating point for the bias block with one mismatch seed (xbias.vref), after every solver the bench retries. This is open.

## Margins with doubled wire loads

<!-- margin table: written by tools/margins.py from the runs named below; do not edit by hand -->
The wire_scale 1 columns come from the CI run (.ci/run on a clean clone with an empty HOME, figures as the README results table gives them) of 2026-12-22 at 051a306, and the wire_scale 2 columns from `make wires` of 2026-12-22 at 655f347, which reran every bench at the three corners with every estimated wire load multiplied by 2 (`--at wire_scale=2`) to stand in for layout.

| Row | Limit | Corner | wire_scale 1 | Margin | wire_scale 2 | Margin | Change | From |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | typical | 3.034 | 0.966 | 2.891 | 1.109 | +0.1428 | schematic |
| range_low | at most 4.0 GHz | slow | 2.782 | 1.218 | 2.61 | 1.39 | +0.1719 | schematic |
| range_low | at most 4.0 GHz | fast | 3.175 | 0.825 | 3.065 | 0.935 | +0.11 | schematic |
| range_high | at least 4.75 GHz | typical | 6.625 | 1.875 | 6.247 | 1.497 | -0.3785 | schematic |
| range_high | at least 4.75 GHz | slow | 5.594 | 0.844 | 5.184 | 0.4338 | -0.4102 | schematic |
| range_high | at least 4.75 GHz | fast | 7.211 | 2.461 | 6.91 | 2.16 | -0.3011 | schematic |
| band_overlap | at least 30 % | typical | 87.84 | 57.84 | 87.73 | 57.73 | -0.11 | schematic |
| band_overlap | at least 30 % | slow | 86.03 | 56.03 | 85.41 | 55.41 | -0.62 | schematic |
| band_overlap | at least 30 % | fast | 89.23 | 59.23 | 88.43 | 58.43 | -0.8 | schematic |
| jitter | at most 5.0 ps | typical | not run | — | not run | — | — | model estimate |
| jitter_stretch (stretch) | at most 3.5 ps | typical | not run | — | not run | — | — | model estimate |
| static_phase_error | at most 20 ps | typical | 8.4 | 11.6 | 8.791 | 11.21 | -0.391 | schematic |
| static_phase_error | at most 20 ps | slow | 8.98 | 11.02 | 8.841 | 11.16 | +0.139 | schematic |
| static_phase_error | at most 20 ps | fast | 6.657 | 13.34 | 6.43 | 13.57 | +0.227 | schematic |
| reference_spur | at most -32 dBc | slow | -57.86 | 25.86 | -58.54 | 26.54 | +0.68 | schematic |
| duty_cycle | 48 to 52 % | typical | 49.53 | 1.53 | 49.03 | 1.035 | -0.495 | schematic |
| duty_cycle | 48 to 52 % | slow | 49.52 | 1.52 | 48.87 | 0.873 | -0.647 | schematic |
| duty_cycle | 48 to 52 % | fast | 49.54 | 1.54 | 50.38 | 1.625 | +0.085 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | typical | 49.53 | 0.53 | 49.03 | 0.035 | -0.495 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | slow | 49.52 | 0.52 | 48.87 | -0.127 **misses (stretch)** | -0.647 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | fast | 49.54 | 0.54 | 50.38 | 0.625 | +0.085 | schematic |
| duty_untrimmed (stretch) | reported | typical | 47.13 | no limit | 47.05 | no limit | — | schematic |
| duty_untrimmed (stretch) | reported | slow | 45.35 | no limit | 44.77 | no limit | — | schematic |
| duty_untrimmed (stretch) | reported | fast | 52.15 | no limit | 52.38 | no limit | — | schematic |
| bandwidth | 8 to 16 MHz | typical | 12.44 | 3.56 | 11.94 | 3.944 | +0.384 | model |
| bandwidth | 8 to 16 MHz | slow | 10.61 | 2.61 | 10.39 | 2.393 | -0.217 | model |
| bandwidth | 8 to 16 MHz | fast | 14.63 | 1.37 | 13.86 | 2.143 | +0.773 | model |
| phase_margin | at least 50 deg | typical | 60.11 | 10.11 | 60.43 | 10.43 | +0.32 | model |
| phase_margin | at least 50 deg | slow | 62.49 | 12.49 | 62.75 | 12.75 | +0.26 | model |
| phase_margin | at least 50 deg | fast | 56.09 | 6.09 | 56.31 | 6.31 | +0.22 | model |
| lock_time | at most 3.0 us | typical | 1.926 | 1.074 | 1.926 | 1.074 | 0 | model |
| lock_time | at most 3.0 us | slow | 1.926 | 1.074 | 1.926 | 1.074 | 0 | model |
| lock_time | at most 3.0 us | fast | 1.926 | 1.074 | 1.926 | 1.074 | 0 | model |
| lock_typical | at most 50 ps | typical | 3.942 | 46.06 | 3.411 | 46.59 | +0.5312 | schematic |
| lock_corners | at most 50 ps | typical | 3.942 | 46.06 | 3.411 | 46.59 | +0.5312 | schematic |
| lock_corners | at most 50 ps | slow | 2.526 | 47.47 | 3.077 | 46.92 | -0.5508 | schematic |
| lock_corners | at most 50 ps | fast | 1.462 | 48.54 | 2.142 | 47.86 | -0.6803 | schematic |
| model_agreement | at most 20 % | typical | 3.383 | 16.62 | 4.182 | 15.82 | -0.7993 | schematic |
| model_agreement | at most 20 % | slow | 3.987 | 16.01 | 6.844 | 13.16 | -2.857 | schematic |
| model_agreement | at most 20 % | fast | 4.618 | 15.38 | 3.397 | 16.6 | +1.221 | schematic |
| power | at most 13 mW | typical | 1.691 | 11.31 | 1.721 | 11.28 | -0.0304 | schematic |
| gyrator_inductance (stretch) | reported | typical | 2.766 | no limit | 2.899 | no limit | — | schematic |
| gyrator_inductance (stretch) | reported | slow | 2.314 | no limit | 2.441 | no limit | — | schematic |
| gyrator_inductance (stretch) | reported | fast | 2.906 | no limit | 3.021 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | typical | 0.1041 | no limit | 0.0977 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | slow | 0.0905 | no limit | 0.0842 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | fast | 0.1107 | no limit | 0.1051 | no limit | — | schematic |
| flow_route | at most 0 count | typical | not run | — | not run | — | — | layout flow |
| flow_antenna | at most 0 count | typical | not run | — | not run | — | — | layout flow |
| flow_setup | at least 0 ns | typical | not run | — | not run | — | — | layout flow |
| flow_hold | at least 0 ns | typical | not run | — | not run | — | — | layout flow |
| search_bottom | at least 0 % | typical | 13.44 | 13.44 | 19.45 | 19.45 | +6.01 | schematic |
| search_bottom | at least 0 % | slow | 23.49 | 23.49 | 31.09 | 31.09 | +7.596 | schematic |
| search_bottom | at least 0 % | fast | 7.185 | 7.185 | 11.6 | 11.6 | +4.415 | schematic |
| search_top | at least 0 % | typical | 20.88 | 20.88 | 15.98 | 15.98 | -4.896 | schematic |
| search_top | at least 0 % | slow | 4.768 | 4.768 | -1.635 | -1.635 **fails** | -6.403 | schematic |
| search_top | at least 0 % | fast | 28.1 | 28.1 | 24.73 | 24.73 | -3.366 | schematic |
| slope_ratio | at most 1.4 | typical | 1.131 | 0.269 | 1.126 | 0.274 | +0.005 | schematic |
| slope_ratio | at most 1.4 | slow | 1.3 | 0.1 | 1.356 | 0.044 | -0.056 | schematic |
| slope_ratio | at most 1.4 | fast | 1.347 | 0.053 | 1.324 | 0.076 | +0.023 | schematic |
| weak_bias_dead_bands | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| weak_bias_dead_bands | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| weak_bias_dead_bands | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| hold_margin | at least 0 % | typical | 9.172 | 9.172 | not run | — | — | schematic |
| hold_margin | at least 0 % | slow | 6.014 | 6.014 | 3.054 | 3.054 | -2.96 | schematic |
| hold_margin | at least 0 % | fast | 9.414 | 9.414 | 9.93 | 9.93 | +0.516 | schematic |
| order_errors | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| order_errors | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| order_errors | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| slope_ratio_slow_cold | at most 1.4 | slow, temp=-40 | 1.912 | -0.512 **fails** | 2.064 | -0.664 **fails** | -0.152 | schematic |
| slope_ratio_slow_fast_passives | at most 1.4 | slow, rscale=0.85, cscale=0.85 | 1.254 | 0.146 | 1.291 | 0.109 | -0.037 | schematic |
| duty_cycle_slow_fast_passives | 48 to 52 % | slow, rscale=0.85, cscale=0.85 | not run | — | not run | — | — | schematic |
| bandwidth_ends_low_slow_cold | at least 8 MHz | slow, temp=-40 | not run | — | not run | — | — | model |
| bandwidth_ends_low | at least 8 MHz | typical | 11.09 | 3.09 | 10.76 | 2.764 | -0.326 | model |
| bandwidth_ends_low | at least 8 MHz | slow | 8.599 | 0.599 | 8.152 | 0.152 | -0.447 | model |
| bandwidth_ends_low | at least 8 MHz | fast | 12.45 | 4.45 | 12.38 | 4.38 | -0.07 | model |
| bandwidth_ends_high | at most 16 MHz | typical | 11.68 | 4.32 | 11.36 | 4.636 | +0.316 | model |
| bandwidth_ends_high | at most 16 MHz | slow | 10.11 | 5.89 | 9.9 | 6.1 | +0.21 | model |
| bandwidth_ends_high | at most 16 MHz | fast | 15.48 | 0.52 | 14.59 | 1.407 | +0.887 | model |
| phase_margin_ends | at least 50 deg | typical | 60.6 | 10.6 | 60.77 | 10.77 | +0.17 | model |
| phase_margin_ends | at least 50 deg | slow | 63.1 | 13.1 | 63.26 | 13.26 | +0.16 | model |
| phase_margin_ends | at least 50 deg | fast | 55.53 | 5.53 | 55.88 | 5.88 | +0.35 | model |
| ratio_errors | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| ratio_errors | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| ratio_errors | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| reset_pulse | at most 50 ps | slow | 42.6 | 7.4 | 49.77 | 0.23 | -7.17 | schematic |
| pump_ratio | at most 1.3 | typical | 1.169 | 0.131 | 1.169 | 0.1308 | -0.0002 | schematic |
| pump_ratio | at most 1.3 | slow | 1.144 | 0.156 | 1.144 | 0.1564 | +0.0004 | schematic |
| pump_ratio | at most 1.3 | fast | 1.194 | 0.106 | 1.194 | 0.1057 | -0.0003 | schematic |
| pfd_hold | at most 35 mV | typical | 0.13 | 34.87 | 0.08 | 34.92 | +0.05 | schematic |
| pfd_hold | at most 35 mV | slow | 0.29 | 34.71 | 0.26 | 34.74 | +0.03 | schematic |
| pfd_hold | at most 35 mV | fast | 0.09 | 34.91 | 0.05 | 34.95 | +0.04 | schematic |
| runt_pulses | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| runt_pulses | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| runt_pulses | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_closed_pulses | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_closed_pulses | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_closed_pulses | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_missing_pulses | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_missing_pulses | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_missing_pulses | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |

Each margin is in the unit of its limit and positive where the row is met, and the change is the wire_scale 2 margin less the wire_scale 1 margin. The rows of the logic bench are left out because it simulates no wire load. With wire_scale 2 these rows fail: search_top at slow (-1.635 against at least 0 %); slope_ratio_slow_cold at slow (2.064 against at most 1.4). These stretch rows miss their goal, which gates nothing: duty_cycle_stretch at slow (48.87 against 49 to 51 %). These rows have no bench yet: flow_route, flow_antenna, flow_setup, flow_hold. These rows have no figure with wire_scale 2, because their bench failed or was not run: jitter, jitter_stretch, hold_margin at typical, duty_cycle_slow_fast_passives, bandwidth_ends_low_slow_cold.
<!-- end of margin table -->

## Bench run time

CPU seconds of each bench at the locked corners as printed in the CI run at 4370b41 (one ngspice thread a run). The machine ran other simulations beside it, at a load of 10 to 17 on 8 cores, and the same benches printed 1.5 to 2 times less on a quiet machine the day before. The pump bench at fast stopped in that run.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| gyrator | 42 | 24 | 80 |
| tuning | 639 | 526 | 717 |
| drift | 647 | 603 | 610 |
| gate | 27 | 26 | 49 |
| buffer | 533 | 478 | 687 |
| pump | 295 | 262 | stopped |
| model | 408 | 417 | 558 |
| loop | 1739 | 1657 | 1911 |
| noise | 782 | not run | not run |
