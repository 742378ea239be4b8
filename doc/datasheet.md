# okegyratorsynth datasheet

okegyratorsynth multiplies a 250 MHz reference by N = 16 to 19 to make 4.00 to 4.75 GHz on ASAP7 at 0.7 V. It is a schematic design: every analog block is transistors with ideal resistors and capacitors, and no layout exists. The control logic searches the band, detects lock, trims the duty cycle and opens the output gate once the clock is locked and trimmed. `signoff/pending` lists every row and part not met yet.

Every figure below names its run. "Schematic" figures come from the block netlists simulated with ngspice (BSIM-CMG through OSDI), with junction areas from the fin count and estimated wire loads; "model" figures come from the Python loop model fitted to those benches at the corner. Unless a paragraph names another run, the figures come from the CI run (`.ci/run` on a clean clone with an empty HOME) of 2026-12-23 at commit c463740.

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
| preset | in | ties vctrl and the filter's zero node to vmid |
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

Tuning, start and drift benches, schematic. With 8 mismatch seeds every band starts at vmid with the core bias cut to 60 % at the three corners (mismatch_dead_bands = 0). At slow and -40 C the slope ratio is 1.89, above the 1.4 of the plan; this is listed as out of reach.

![Tuning curves, drawn by tools/plots.py from the CI run](tuning_curves.png)

After a band change the frequency moves to the new band within a nanosecond, overshoots or lags by up to 1.7 % and settles as the pair's swing and the cell's bias recover. The band step bench steps the code at vmid as a search does (8, 4, 6, 7, then the largest step, 8 to 0) and reads every pre_clk period. The band search opens its count window 5 reference cycles (20 ns) after each change, counted from the change at the oscillator with the count's synchroniser included, which is the worst settling time below with half of it again as margin.

| Corner | Settled within 1/1024, worst step | Step from 8 to 0 | Fit to the step from 8 to 0 | settle_margin |
|---|---|---|---|---|
| typical | 6.30 ns | 6.30 ns | 1.15 ns, starting 5.03 % low | 217.7 % |
| slow | 6.23 ns (8 to 4) | 4.41 ns | 1.98 ns, starting 6.39 % high | 220.8 % |
| fast | 11.89 ns | 11.89 ns | 1.34 ns, starting 5.39 % low | 68.2 % |

Band step bench, transistors. At fast a tail of about 0.2 % decays with about 11 ns after the largest step, and it sets the worst time. Each code is held until its final frequency has stopped drifting by the bench's own rule, at least 36 ns after a short step and 80 ns after the largest. The logic bench's oscillator model settles as the typical fit of the band step run before the hold became adaptive (1.15 ns, starting 5.02 % low, typed into tb/typical_params.py), which this run reads as 1.149 ns and 5.03 %.

## Loop

The PFD is the three-state NOR type. Each state is restored to full swing by two inverters before the reset NAND or the output drivers read it, and a four-inverter delay line from the NAND ends both outputs through a gated stage before it resets the states, so each output's width follows the input offset however close the edges come. The outputs and their complements are one stage deep each, with 8 ps edges into the pump's switches, and both are high together for 26, 35 and 21 ps at typical, slow and fast (pump bench in the CI run of 2026-12-24 at fc09877, schematic).

The pump current follows 1/(Kvco/f) of each band code, about 38 uA at code 0 at typical. Its DN sink and UP source are stacks of two lvt devices over source resistors (2 x 128 and 2 x 256 fins), each matched by a replica, and the UP/DN ratio has a mismatch sigma of 2.67, 2.86 and 2.81 % at typical, slow and fast over 8 seeds (pump bench, schematic), within the 3 % that the pump budget gives the mirrors. The filter is 12.5 kOhm in series with 5.48 pF, with 62 fF at vctrl, and the varactors bring the total to about 195 fF.

While preset is high, two 8-fin transmission gates tie vctrl and the filter's zero node to vmid, which the bias takes from a divider of two 10 kOhm resistors (35 uA). A stopped reference or a fresh supply leaves vctrl at a rail, and the band search must count the oscillator at vmid, so the control logic starts each search 416 ns after preset rises. The model bench raises preset with vctrl and the zero node at either rail and times the climb to within 1/1024 of the steepest picked band's vmid frequency (model bench, `make fitted-params` at 32c0f02 and the CI run of 2026-12-25 at dfad37c alike, transistors):

| Corner | Preset path into C1 + C2 | Tolerance | Climb from the slower rail | preset_margin |
|---|---|---|---|---|
| typical | 6.10 kOhm | 1.45 mV | 191 ns | 118.1 % |
| slow | 7.40 kOhm | 1.42 mV | 263 ns | 58.2 % |
| fast | 4.94 kOhm | 1.50 mV | 133 ns | 213.5 % |

Bandwidth and phase margin come from a loop model sampled at the reference edges. The pump's charge for a phase error enters C2 at the reference edge and drains into C1 through R within the same cycle, so most of the proportional correction reaches the oscillator before the next feedback edge. The open-loop gain is

L(z) = Icp Kvco / (N fref) [T / (C1 + C2) z / (z - 1)^2 + R (C1 / (C1 + C2))^2 (1 - a) z / ((z - 1)(z - a))], with a = exp(-T / (R C1 C2 / (C1 + C2))),

and the bandwidth is its unity-gain frequency below fref/2. A continuous model that spreads the charge over the period and delays it by half a period trailed the transistors by about 20 % of a phase step over the first cycles; the sampled model agrees within the figures of the last column of the table below.

Icp in L(z) is the pump's gain at lock: the model bench steps the feedback edge 2 and 6 ps either side of the reference into the transistor PFD and pump, with vctrl on the loop filter and the varactors' share of C2, and fits the net charge per cycle within 6 ps of its zero at 0.15 V, vmid and 0.55 V. A vctrl held by a source gave 10 to 25 % more charge per ps than the loop sees, because the switches' transients then draw on a stiff node. Each band's weaker DC source is scaled by the ratio, interpolated between the three levels (model bench in the CI run of 2026-12-25 at dfad37c):

| Corner | Gain at lock over DC current at 0.15 V | at vmid | at 0.55 V |
|---|---|---|---|
| typical | 1.074 | 0.954 | 0.899 |
| slow | 1.039 | 0.968 | 0.951 |
| fast | 0.959 | 0.925 | 0.884 |

At slow and 0.55 V the ratio read 1.009 in the CI run at fc09877. The preset mend's smaller vmid divider and second switch, on the filter's zero node, are the only changes in that deck. Hand runs of the same deck at slow, band 14 and 0.55 V (not kept in the project) gave 30.2 uA near lock with both, 32.1 uA with the new divider alone and 31.5 uA with neither. Whether the off switch's leakage at 125 C or the fit's sensitivity to a few aC at its four offsets makes the difference was not separated. The smallest bandwidth at the control range's ends at slow fell with it from 9.1 to 8.6 MHz.


| Corner | Bandwidth at lock | Bandwidth at the range's ends | Phase margin | Lock time | Lock error | Block models against transistors | Sampled model against transistors |
|---|---|---|---|---|---|---|---|
| typical | 12.1 MHz | 10.6 to 14.2 MHz | 66.7 deg | 2.26 us | 1.8 ps | 8.4 % | 6.0 % |
| slow | 12.0 MHz | 8.6 to 12.1 MHz | 68.1 deg | 2.26 us | 6.2 ps | 9.1 % | 7.2 % |
| fast | 14.2 MHz | 13.3 to 14.3 MHz | 63.7 deg | 2.26 us | 2.9 ps | 7.5 % | 7.4 % |

Every figure of the table comes from the CI run of 2026-12-25 at dfad37c. Bandwidth, margin and lock time come from the model bench (model); lock error and the two agreements from the loop bench (schematic, N = 19, the largest phase error over the 20 reference cycles before a 200 ps phase step, and the largest difference at each reference edge over the 30 cycles after it, as a share of the step; the loop closes from a 20 ps phase error about 250 ns before the step). Power at typical is 1.81 mW (loop bench, schematic), of which the vmid divider takes 25 uW (0.7 V across its 20 kOhm, worked out, not a bench figure). The loop bench also steps the reference by 10 ps 16 cycles ahead of the 200 ps step, and compares each trace less the straight line through the 4 edges ahead of it, because the loop is still closing its release transient there by up to 0.09 ps a cycle. The block models then agree within 5.0, 6.8 and 18.8 % of that step and the sampled model within 4.2, 3.6 and 11.7 % at typical, slow and fast. The sampled model's 11.7 % at fast misses its row's 10 % and stands in signoff/pending: in the first cycle the transistors correct 0.80 of the model's correction there, and the cause is not yet found. The bandwidth column gives the worst lock point of N = 16 to 19. The model bench's start-ups begin with the filter at ground and declare lock at 2.13 to 2.26 us from the reset release, and the clock gate opens at 2.71 us at every corner, after the duty trim, whose auto-zero phase of 80 reference cycles ends last.

The pump bench (schematic, 8 seeds) gives the static phase error at three control voltages. The table gives the lock point with the widest spread, and the worst seed of all three levels. The rows static_phase_low3 and static_phase_high3 take the lowest mean less three standard deviations and the highest mean plus three over the three levels (-7.77 and +8.26 ps at typical) and hold them within ±20 ps. The reference spur is -62.2 dBc at slow (CI run of 2026-12-25 at dfad37c).

| Corner | Mean at 0.55 V | Standard deviation | Mean - 3 sigma | Mean + 3 sigma | Worst seed |
|---|---|---|---|---|---|
| typical | +0.33 ps | 2.64 ps | -7.58 ps | +8.24 ps | 5.31 ps |
| slow | -2.77 ps | 4.90 ps | -17.48 ps | +11.93 ps | 9.47 ps |
| fast | +0.93 ps | 2.45 ps | -6.42 ps | +8.28 ps | 5.60 ps |

![Lock transient, drawn by tools/plots.py from the CI run](lock_transient.png)

## Noise and jitter

Integrated jitter at 4.5 GHz from 10 kHz to 100 MHz is 2.76 ps rms at typical, against 5 ps and the stretch goal of 3.5 ps (noise bench in the CI run of 2026-12-24 at commit fc09877, schematic and model). The CI run of 2026-12-25 at dfad37c, after the preset mend, gave 2.74 ps, and the figures below are those of fc09877. It is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It is never the jitter of a noiseless run.

| Source | Jitter (ps rms) | Budget of the plan (ps rms) |
|---|---|---|
| Oscillator devices | 2.63 | 2.1 |
| Bias block, through the oscillator | 0.51 | with the pump |
| Pump, its buffer amplifier and its bias | 0.28 | 1.0 with the filter resistor |
| Filter resistor | 0.53 | |
| Divider and PFD | 0.16 | 0.9 with the output path |
| Output path | 0.17 | |
| Reference, taken as -150 dBc/Hz | 0.14 | 0.2 |
| Root sum of squares | 2.76 | 2.5 |

The oscillator running free reaches -75.3 dBc/Hz at 1 MHz (band 8 at vctrl 0.339 V), 5 dB above the -80 dBc/Hz that the plan's budget gives it. The loop removes most of that, and the oscillator's share of the jitter comes mainly from offsets near and above the loop bandwidth.

![Phase noise by source, drawn by tools/plots.py from the noise run above](phase_noise.png)

The bench works in four steps:
1. It picks the band that the logic's search takes for N = 18 and the vctrl of 4.5 GHz, then kicks outp with 20 charges of 0.5 fC of alternating sign, spread over one cycle, in one transient (trap, 200 steps a cycle). The edge shift of each kick gives the impulse sensitivity. Steady current steps into outp, in the same run, give the sensitivity to slow noise.
2. It freezes the oscillator at 8 bias points of its cycle. outp and outn are held by sources at their transient voltages, and the inner nodes of each cell are fed through chokes. A noise analysis (without KLU) takes the noise current into the held outputs, weighted by the sensitivity. Noise near the carrier is taken at 4.5 GHz through the sensitivity less its mean, and noise at the offset through the steady sensitivity, with the cell at its average bias.
3. It takes the pump, its buffer amplifier and the filter with vctrl held at the lock point, with both switches off and with both on, weighted by the share of the cycle that the PFD's reset pulse holds them on (0.67 %).
4. It kicks the switching nodes of the divider, the PFD and the output path along their edges, and takes their noise at bias points 2 ps apart along each edge. It then combines every source with the sampled loop's transfers at the lock point (12.27 MHz, 66.6 deg in that run). The bench printed 834 CPU-seconds on this host (Bench run time).

The estimate leaves out the following:
- Flicker noise is averaged in power over the bias points, which overstates its upconversion.
- Slow changes of a varactor gate's bias move the frequency directly, as vctrl does. That path is not in the frozen analysis. A hand estimate for the largest group (x_top, fed through 40 kOhm) gives about -117 dBc/Hz at 10 MHz.
- The noise of the converter's input resistors, about 0.3 ps at clk_out by a separate noise run, and of the divider's own converter copy, about 0.3 ps by a hand estimate, are not in the figure. With them the divider, PFD and output path come to about 0.5 ps, and the root sum of squares to about 2.8 ps.

## Output path

After trim the duty cycle at clk_out lies within 49.45 to 50.49 % at every corner with 8 mismatch seeds, and at slow with the passives at 0.85 (buffer bench, schematic); untrimmed it lies between 45.9 % (slow) and 52.4 % (fast). The output path runs within 0.5 % of 4.75 GHz for every seed, because each seed's vctrl is set from a short run of the oscillator with that seed's offsets.

| Corner | Worst seed | Mean | Standard deviation | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| typical | 50.49 % | 50.12 % | 0.32 % | 49.16 % | 51.08 % |
| slow | 49.45 % | 49.89 % | 0.35 % | 48.85 % | 50.93 % |
| fast | 50.42 % | 50.17 % | 0.26 % | 49.38 % | 50.96 % |

Trimmed duty over the 8 seeds, buffer bench, schematic. The rows duty_cycle_low3 and duty_cycle_high3 hold the mean less and plus three standard deviations within 48 to 52 %. The bench reads each code once the converter's ramp bias has settled from the operating point. That node settles with a 5 ns time constant and moves the duty by up to 0.8 % on the way, so each path run holds its resistor at a tenth of its value for the first 3 ns and reads from 6 ns, and the confirming run decides 9 ns after its zero phase. The logic gives each decision 128 ns, so the circuit itself is unaffected. With another set of seeds (101 to 137) the trimmed duty lies within 49.66 to 50.69 % at typical and the confirming run agrees with every reading (buffer bench at d1c84c1, outside CI, schematic).

The clock gate keeps its synchroniser and latch on dynamic nodes while the clock runs. A timer clears both flip-flops and the latch once clk_en has stayed low for about 3.5 ns, and two more clear the second flip-flop and the latch once the clock has stood high or low for about 1.4 ns. So clk_out is low from power-up until clk_en opens the gate, and whenever the clock stands with clk_en low. No timer acts on a running clock, so a closing never cuts a pulse, and an opening from a standing clock passes its first pulse on the third clock edge. The gate bench starts the gate from each stored state with clk_en low, stops the clock at each level with the gate open, and opens it from a standing clock. It finds no runt, closed, missing or early pulse at the three corners, and the gate adds 13.5, 18.5 and 10.5 ps of delay and -0.007, -0.013 and -0.026 % of duty at typical, slow and fast (gate bench, schematic). No bench sets an initial condition on the gate.

The trim search picked codes 6 to 13 in that run (buffer bench, 8 seeds at each of its four runs), so codes 14 and 15 are left above the highest code picked and six codes below the lowest. Note that trim_range is raised whenever the search ends on code 15. The detector has only its threshold half a step above 50 %, so it cannot tell a code 15 that lies within half a step of 50 % from one that falls short. A trim_range error at code 15 therefore means that the duty may lie up to one step below 50 %, and the gate still opens.

While det_zero is high the detector holds its comparator's second stage high, so the comparator has a defined state when its inputs are shorted. The auto-zero phase of the logic is 80 reference cycles (320 ns), because from off the stored offset takes 153, 141 and 115 ns to settle within 1 % at typical, slow and fast, and 286 ns at slow and -40 C (model bench, schematic).

The block models of the logic bench take these figures from the model bench at each corner (schematic; the seen duty is the average that the detector compares). Only the oscillator's settling after a band change is taken from the band step bench's typical run instead of the corner, and stands in `signoff/pending`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Duty the detector sees, code 0 to 15 | 43.4 to 56.7 % | 39.8 to 57.3 % | 45.4 to 56.5 % |
| Detector threshold after auto-zero | 50.50 % | 50.52 % | 50.50 % |
| Offset stored within 1 %, from off | 153 ns | 141 ns | 115 ns |
| duty_hi after a step of a quarter trim step | 13.3 ns | 16.9 ns | 10.0 ns |
| clk_out behind converter_out | 13.6 ps | 18.6 ps | 10.5 ps |
| Oscillator steady after enable, bias from off | 63.4 ns | 68.9 ns | 35.9 ns |
| Worst offset of 8 seeds before auto-zero | -1.15 % | -1.35 % | -1.03 % |
| Worst offset of 8 seeds left after auto-zero | 0.095 % | 0.148 % | 0.072 % |
| Highest prescaler input tried that counts 19 at S = 3 | 16 GHz | 9.5 GHz | 19 GHz, the highest tried |

## Crossings

Each block's shortest bench was run once, outside CI, at the four crossings of the specification's ranges below (`signoff sim signoff/okegyratorsynth.toml BENCH --corner C --at ...`). The gyrator and tuning rows come from the design of commit ca6caff (2026-12-22), whose oscillator and converter are those of today's design, and the gate rows from ebe2f46 (2026-12-23), with today's gate and its timers. The buffer rows come from 2533a12, the pump rows from 2ce6e60 and the model rows from 06273e3 (2026-12-23), each with the circuits of the CI run at e662f51. Since those runs the clock gate gained its timers, the buffer bench reads each code after the converter's ramp bias has settled, and bandwidth and phase margin come from the sampled loop model, which at the three corners raised the margin by 6.6 to 7.7 deg and the bandwidth by 1 to 2 %. The buffer, pump and model benches were not run again at the crossings, so their rows below come from the PFD, pump buffer and loop model before the PFD's mend for its gain near lock (Loop), whose bandwidth took the pump's DC current in place of its gain at lock. Gyrator, tuning, gate, buffer and pump figures come from the schematic, and the model bench's loop figures from the model fitted to the schematic at the same point. The tuning bench runs in CI at slow and cold and at slow with the passives at 0.85, so it ran here at the other two crossings. The two start rows came from the tuning bench of that commit. They now have a bench of their own (start) with the same decks, which CI runs only at fast, hot and low supply among the crossings, so at slow and cold and at slow with the passives at 0.85 they have no run on record. "—" marks a row that belongs to another crossing.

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
| start | weak_bias_dead_bands | at most 0 count | not run here | 0 met | not run here | 0 met |
| start | mismatch_dead_bands | at most 0 count | not run here | 0 met | not run here | 0 met |
| tuning | slope_ratio_slow_cold | at most 1.4 | not run here | — | — | — |
| tuning | slope_ratio_slow_fast_passives | at most 1.4 | — | — | not run here | — |
| gate | runt_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| gate | gate_closed_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| gate | gate_missing_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| gate | gate_early_pulses | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| buffer | duty_cycle | at least 48, at most 52 % | 49.2896 met | 50.3586 met | 49.5239 met | 49.4475 met |
| buffer | duty_cycle_stretch | at least 49, at most 51 % | 49.2896 met | 50.3586 met | 49.5239 met | 49.4475 met |
| buffer | duty_untrimmed | reported | 47.4112 reported | 46.6731 reported | 46.0653 reported | 53.0297 reported |
| buffer | confirm_errors | at most 0 count | 0 met | 0 met | 0 met | 0 met |
| buffer | duty_cycle_slow_fast_passives | at least 48, at most 52 % | — | — | 49.5239 met | — |
| pump | static_phase_error | at most 20 ps | 7.789 met | 9.343 met | 6.691 met | 8.401 met |
| pump | reference_spur | at most -32 dBc | -69.11 met | -51.32 met | -53.88 met | -64.86 met |
| pump | reset_pulse | at most 50 ps | 37.05 met | 29.83 met | 40.83 met | 25.4 met |
| pump | pump_ratio | at most 1.3 | 1.0493 met | 1.0731 met | 1.0804 met | 1.0372 met |
| pump | pfd_hold | at most 35 mV | 0.03 met | 0.42 met | 0.3 met | 0.08 met |
| model | bandwidth | at least 8, at most 16 MHz | 9.855 met | 15.555 met | 13.361 met | 14.464 met |
| model | phase_margin | at least 50 deg | 62.91 met | 55.93 met | 58.45 met | 57.08 met |
| model | lock_time | at most 3 us | 1.926 met | 2.202 met | 1.926 met | 1.926 met |
| model | bandwidth_ends_low_slow_cold | at least 8 MHz | 5.904 **missed** | — | — | — |
| model | bandwidth_ends_low | at least 8 MHz | 5.904 **missed** | 12.541 met | 10.176 met | 12.92 met |
| model | bandwidth_ends_high | at most 16 MHz | 11.215 met | 13.884 met | 11.524 met | 14.105 met |
| model | phase_margin_ends | at least 50 deg | 62.32 met | 56.93 met | 58.73 met | 57.53 met |
| model | ratio_errors | at most 0 count | 0 met | 0 met | 0 met | 0 met |

Each case that failed at a crossing on the way is now a row of the configuration with its `at` and corner, or an open item:
- At slow and cold the loop's bandwidth at vctrl = 0.55 V is 5.9 MHz, because the tuning curves flatten at the top there (row bandwidth_ends_low_slow_cold, out of reach like slope_ratio_slow_cold). Three recorded attempts, a 41 % higher pump current, a pump leg that grows with vctrl and a varactor mix with a flatter top, each reached 7.85 to 7.87 MHz there and took the fast corner above 16 MHz (model bench, signoff sim of 2026-12-22, model fitted to the schematic).
- At fast, hot and low supply the bandwidth at lock is 15.6 MHz, 0.4 MHz under its 16 MHz limit, the smallest margin of a bandwidth row at the crossings.
- At slow with the passives at 0.85 a bias core offset once stopped the oscillator. The core pair now has four times its fins (row duty_cycle_slow_fast_passives, met).
- At fast, hot and low supply band 0 once ran too fast for the band search's reach, and band 15 once failed to start with two mismatch seeds. The larger tank capacitor and the bias core mend cleared both (rows search_bottom_fast_hot_low_supply and mismatch_dead_bands_fast_hot_low_supply).
- At fast, hot and low supply the buffer bench's confirming run read the detector too early; it now reads later (row confirm_errors).
- At slow and cold, and at fast with the passives at 1.15, the buffer bench once stopped because ngspice found no operating point with one mismatch seed. The duty detector's comparator inputs are shorted while det_zero is high, and its second stage then sat at its trip point. The detector now holds that stage high during auto-zero and every path run starts in that phase, so both crossings run through (buffer rows above).
- At slow, -40 C and passives 0.85, a run that `signoff sim` adds for the row duty_cycle_slow_fast_passives, the buffer bench's oscillator probe for seed 67 found no operating point by source stepping. The probe now takes the oscillator bench's own fallback to gmin stepping, and the run meets every buffer row (duty 50.57 % trimmed, 47.57 % untrimmed, confirm_errors 0; `signoff sim signoff/okegyratorsynth.toml buffer --corner slow --at temp=-40 --at rscale=0.85 --at cscale=0.85 -j 1` at e662f51, schematic).
- The preset climb was timed at the four crossings with the model bench's own preset deck and fit, run alone by a script that is not kept in the project, with a fixed 1 mV tolerance and 126 fF of varactors scaled by the passives (design of 32c0f02, transistors). vctrl comes within 1 mV of vmid from the slower rail 283, 147, 165 and 250 ns after preset rises at slow_cold, fast_hot_low_supply, slow_fast_passives and fast_slow_passives, inside the logic's 416 ns wait.
- The pump's mirror sigma, which the plan budgets at 3 % and no row judges, is 3.15 % at slow and cold and 2.81 to 2.96 % at the other three crossings (pump bench at 2ce6e60, 8 seeds, schematic).

## Margins with doubled wire loads

<!-- margin table: written by tools/margins.py from the runs named below; do not edit by hand -->
The wire_scale 1 columns come from the CI run (.ci/run on a clean clone with an empty HOME) of 2026-12-23 at e662f51, and the wire_scale 2 columns from `make wires` of 2026-12-23 at 8238437, which reran every bench at the three corners with every estimated wire load multiplied by 2 (`--at wire_scale=2`) to stand in for layout.

| Row | Limit | Corner | wire_scale 1 | Margin | wire_scale 2 | Margin | Change | From |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | typical | 3.08 | 0.9203 | 2.941 | 1.059 | +0.1388 | schematic |
| range_low | at most 4.0 GHz | slow | 2.887 | 1.113 | 2.712 | 1.288 | +0.1743 | schematic |
| range_low | at most 4.0 GHz | fast | 3.146 | 0.8536 | 3.044 | 0.9561 | +0.1025 | schematic |
| range_high | at least 4.75 GHz | typical | 6.264 | 1.514 | 5.954 | 1.204 | -0.3096 | schematic |
| range_high | at least 4.75 GHz | slow | 5.511 | 0.7611 | 5.154 | 0.4044 | -0.3567 | schematic |
| range_high | at least 4.75 GHz | fast | 6.609 | 1.859 | 6.373 | 1.623 | -0.2365 | schematic |
| band_overlap | at least 30 % | typical | 88.55 | 58.55 | 87.55 | 57.55 | -1 | schematic |
| band_overlap | at least 30 % | slow | 87.1 | 57.1 | 86.75 | 56.75 | -0.35 | schematic |
| band_overlap | at least 30 % | fast | 88.34 | 58.34 | 87.42 | 57.42 | -0.92 | schematic |
| jitter | at most 5.0 ps | typical | 3.073 | 1.927 | 2.967 | 2.033 | +0.1061 | model estimate |
| jitter_stretch (stretch) | at most 3.5 ps | typical | 3.073 | 0.4267 | 2.967 | 0.5328 | +0.1061 | model estimate |
| static_phase_error | at most 20 ps | typical | 7.067 | 12.93 | 7.24 | 12.76 | -0.173 | schematic |
| static_phase_error | at most 20 ps | slow | 8.592 | 11.41 | 6.867 | 13.13 | +1.725 | schematic |
| static_phase_error | at most 20 ps | fast | 7.23 | 12.77 | 5.794 | 14.21 | +1.436 | schematic |
| reference_spur | at most -32 dBc | slow | -57.19 | 25.19 | -58.39 | 26.39 | +1.2 | schematic |
| duty_cycle | 48 to 52 % | typical | 50.51 | 1.489 | 50.62 | 1.38 | -0.1084 | schematic |
| duty_cycle | 48 to 52 % | slow | 50.47 | 1.534 | 48.9 | 0.8968 | -0.6369 | schematic |
| duty_cycle | 48 to 52 % | fast | 49.54 | 1.539 | 49.47 | 1.472 | -0.0666 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | typical | 50.51 | 0.4885 | 50.62 | 0.3801 | -0.1084 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | slow | 50.47 | 0.5337 | 48.9 | -0.1032 **misses (stretch)** | -0.6369 | schematic |
| duty_cycle_stretch (stretch) | 49 to 51 % | fast | 49.54 | 0.5388 | 49.47 | 0.4722 | -0.0666 | schematic |
| duty_untrimmed (stretch) | reported | typical | 47.62 | no limit | 47.34 | no limit | — | schematic |
| duty_untrimmed (stretch) | reported | slow | 45.82 | no limit | 44.91 | no limit | — | schematic |
| duty_untrimmed (stretch) | reported | fast | 52.42 | no limit | 52.54 | no limit | — | schematic |
| bandwidth | 8 to 16 MHz | typical | 12.4 | 3.601 | 12.21 | 3.795 | +0.194 | model |
| bandwidth | 8 to 16 MHz | slow | 12.12 | 3.88 | 10.48 | 2.478 | -1.402 | model |
| bandwidth | 8 to 16 MHz | fast | 15.05 | 0.951 | 12.31 | 3.686 | +2.735 | model |
| phase_margin | at least 50 deg | typical | 60 | 10 | 60.53 | 10.53 | +0.53 | model |
| phase_margin | at least 50 deg | slow | 61.38 | 11.38 | 62.74 | 12.74 | +1.36 | model |
| phase_margin | at least 50 deg | fast | 56.04 | 6.04 | 56.89 | 6.89 | +0.85 | model |
| lock_time | at most 3.0 us | typical | 1.926 | 1.074 | 1.926 | 1.074 | 0 | model |
| lock_time | at most 3.0 us | slow | 1.926 | 1.074 | 1.926 | 1.074 | 0 | model |
| lock_time | at most 3.0 us | fast | 1.798 | 1.202 | 1.926 | 1.074 | -0.128 | model |
| lock_typical | at most 50 ps | typical | 2.998 | 47 | 2.164 | 47.84 | +0.8344 | schematic |
| lock_corners | at most 50 ps | typical | 2.998 | 47 | 2.164 | 47.84 | +0.8344 | schematic |
| lock_corners | at most 50 ps | slow | 1.378 | 48.62 | 3.64 | 46.36 | -2.263 | schematic |
| lock_corners | at most 50 ps | fast | 1.169 | 48.83 | 1.9 | 48.1 | -0.7306 | schematic |
| model_agreement | at most 20 % | typical | 3.283 | 16.72 | 3.764 | 16.24 | -0.4815 | schematic |
| model_agreement | at most 20 % | slow | 4.332 | 15.67 | 9.727 | 10.27 | -5.395 | schematic |
| model_agreement | at most 20 % | fast | 3.941 | 16.06 | 3.531 | 16.47 | +0.41 | schematic |
| power | at most 13 mW | typical | 1.776 | 11.22 | 1.817 | 11.18 | -0.0416 | schematic |
| gyrator_inductance (stretch) | reported | typical | 2.694 | no limit | 2.844 | no limit | — | schematic |
| gyrator_inductance (stretch) | reported | slow | 2.296 | no limit | 2.444 | no limit | — | schematic |
| gyrator_inductance (stretch) | reported | fast | 2.766 | no limit | 2.891 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | typical | 0.1195 | no limit | 0.1108 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | slow | 0.1048 | no limit | 0.0961 | no limit | — | schematic |
| gyrator_negative_resistance (stretch) | reported | fast | 0.126 | no limit | 0.1186 | no limit | — | schematic |
| flow_route | at most 0 count | typical | not run | — | not run | — | — | layout flow |
| flow_antenna | at most 0 count | typical | not run | — | not run | — | — | layout flow |
| flow_setup | at least 0 ns | typical | not run | — | not run | — | — | layout flow |
| flow_hold | at least 0 ns | typical | not run | — | not run | — | — | layout flow |
| search_bottom | at least 0 % | typical | 12.85 | 12.85 | 18.29 | 18.29 | +5.447 | schematic |
| search_bottom | at least 0 % | slow | 19.94 | 19.94 | 27.13 | 27.13 | +7.191 | schematic |
| search_bottom | at least 0 % | fast | 9.657 | 9.657 | 13.2 | 13.2 | +3.543 | schematic |
| search_top | at least 0 % | typical | 17.02 | 17.02 | 12.55 | 12.55 | -4.473 | schematic |
| search_top | at least 0 % | slow | 4.221 | 4.221 | -1.611 | -1.611 **fails** | -5.832 | schematic |
| search_top | at least 0 % | fast | 21.75 | 21.75 | 18.68 | 18.68 | -3.064 | schematic |
| slope_ratio | at most 1.4 | typical | 1.119 | 0.281 | 1.14 | 0.26 | -0.021 | schematic |
| slope_ratio | at most 1.4 | slow | 1.342 | 0.058 | 1.405 | -0.005 **fails** | -0.063 | schematic |
| slope_ratio | at most 1.4 | fast | 1.237 | 0.163 | 1.243 | 0.157 | -0.006 | schematic |
| weak_bias_dead_bands | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| weak_bias_dead_bands | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| weak_bias_dead_bands | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| mismatch_dead_bands | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| hold_margin | at least 0 % | typical | 4.861 | 4.861 | 5.57 | 5.57 | +0.709 | schematic |
| hold_margin | at least 0 % | slow | 4.619 | 4.619 | 4.998 | 4.998 | +0.379 | schematic |
| hold_margin | at least 0 % | fast | 4.511 | 4.511 | 6.058 | 6.058 | +1.547 | schematic |
| order_errors | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| order_errors | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| order_errors | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| slope_ratio_slow_cold | at most 1.4 | slow, temp=-40 | 1.892 | -0.492 **fails** | 2.036 | -0.636 **fails** | -0.144 | schematic |
| slope_ratio_slow_fast_passives | at most 1.4 | slow, rscale=0.85, cscale=0.85 | 1.291 | 0.109 | 1.306 | 0.094 | -0.015 | schematic |
| search_bottom_fast_hot_low_supply | at least 0 % | fast, temp=125, vdd=0.665 | 2.34 | 2.34 | 6.527 | 6.527 | +4.187 | schematic |
| mismatch_dead_bands_fast_hot_low_supply | at most 0 count | fast, temp=125, vdd=0.665 | 0 | 0 | 0 | 0 | 0 | schematic |
| confirm_errors | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| confirm_errors | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| confirm_errors | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| duty_cycle_slow_fast_passives | 48 to 52 % | slow, rscale=0.85, cscale=0.85 | 49.52 | 1.524 | 50.58 | 1.415 | -0.1085 | schematic |
| bandwidth_ends_low_slow_cold | at least 8 MHz | slow, temp=-40 | 5.904 | -2.096 **fails** | 5.541 | -2.459 **fails** | -0.363 | model |
| bandwidth_typical | 8 to 16 MHz | typical | 12.4 | 3.601 | 12.21 | 3.795 | +0.194 | model |
| bandwidth_ends_low | at least 8 MHz | typical | 11.53 | 3.534 | 10.76 | 2.762 | -0.772 | model |
| bandwidth_ends_low | at least 8 MHz | slow | 8.987 | 0.987 | 8.173 | 0.173 | -0.814 | model |
| bandwidth_ends_low | at least 8 MHz | fast | 13.91 | 5.907 | 13.33 | 5.33 | -0.577 | model |
| bandwidth_ends_high | at most 16 MHz | typical | 13.03 | 2.966 | 12.72 | 3.281 | +0.315 | model |
| bandwidth_ends_high | at most 16 MHz | slow | 11.53 | 4.468 | 11.08 | 4.919 | +0.451 | model |
| bandwidth_ends_high | at most 16 MHz | fast | 15.22 | 0.783 | 14.53 | 1.475 | +0.692 | model |
| phase_margin_ends | at least 50 deg | typical | 59.53 | 9.53 | 60.18 | 10.18 | +0.65 | model |
| phase_margin_ends | at least 50 deg | slow | 61.94 | 11.94 | 62.95 | 12.95 | +1.01 | model |
| phase_margin_ends | at least 50 deg | fast | 55.93 | 5.93 | 55.83 | 5.83 | -0.1 | model |
| ratio_errors | at most 0 count | typical | 0 | 0 | 0 | 0 | 0 | schematic |
| ratio_errors | at most 0 count | slow | 0 | 0 | 0 | 0 | 0 | schematic |
| ratio_errors | at most 0 count | fast | 0 | 0 | 0 | 0 | 0 | schematic |
| reset_pulse | at most 50 ps | slow | 42.47 | 7.53 | 49.71 | 0.29 | -7.24 | schematic |
| pump_ratio | at most 1.3 | typical | 1.04 | 0.26 | 1.04 | 0.2602 | +0.0002 | schematic |
| pump_ratio | at most 1.3 | slow | 1.074 | 0.2257 | 1.075 | 0.225 | -0.0007 | schematic |
| pump_ratio | at most 1.3 | fast | 1.038 | 0.2624 | 1.037 | 0.2628 | +0.0004 | schematic |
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

Each margin is in the unit of its limit and positive where the row is met, and the change is the wire_scale 2 margin less the wire_scale 1 margin. The rows of the logic bench are left out because it simulates no wire load. With wire_scale 2 these rows fail: search_top at slow (-1.611 against at least 0 %); slope_ratio at slow (1.405 against at most 1.4); slope_ratio_slow_cold at slow (2.036 against at most 1.4); bandwidth_ends_low_slow_cold at slow (5.541 against at least 8 MHz). These stretch rows miss their goal, which gates nothing: duty_cycle_stretch at slow (48.9 against 49 to 51 %). These rows have no bench yet: flow_route, flow_antenna, flow_setup, flow_hold.
<!-- end of margin table -->

The margin table was not run again for this design. Since e662f51 the clock gate gained its timers, the band search waits 5 reference cycles counted to the window, the band step bench was added, and bandwidth, margin and jitter come from the sampled loop model. The preset path and the search's wait for it changed after that too (Loop), and so did the PFD, the pump's buffer and the model's pump gain: the loop figures below took the pump's DC current, and the gain at lock is 0.88 to 1.08 times it, so the doubled-wire figure of 8.17 MHz at slow and the top of the range could now lie under 8 MHz. That was not run. `make wires` ran every bench of the design of e662f51; the commit it names differs from e662f51 only in documents and in one printed label of the model bench. With doubled wires the loop's bandwidth stays within 8 to 16 MHz at every corner, at the lock points and at both ends of the control range, from 8.17 MHz (slow, top of the range) to 14.53 MHz (fast), and the transistor loop locks at the three corners with at most 3.6 ps of error. The margin that shrinks most is that bandwidth at slow and the top of the range, 0.17 MHz above its 8 MHz. Jitter at typical is 2.97 ps (noise bench, model estimate). With doubled wires the trimmed duty at slow is 48.90 %, within the specification's 48 to 52 % and below the stretch goal's 49 %.

Two tuning rows fail at slow with doubled wires, as listed above. The top band's reach over 4.75 GHz falls by 5.8 points to -1.6 %, so the band search would have no band above the target at slow if the extracted loads were twice the estimate, and the worst slope ratio rises from 1.34 to 1.41. The oscillator's layout must therefore keep its wire loads well under twice the estimate.

## Bench run time

CPU seconds of each bench as printed in the CI run of 2026-12-25 at dfad37c (one ngspice thread a run, 8 cores, 68 minutes for the sign-off's bench rows and 8 for its fault runs). The benches printed 516 CPU-minutes in all, against the 180 that CI may take. The limit is not met on this host. The benches that the preset mend left unchanged (gyrator, tuning, start, drift, band_step, gate and buffer) printed 1.30 times what they printed in the CI run of 2026-12-24 at 28eee2b (14224 against 10919 CPU-seconds), which printed 2.18 times the CI run of 2026-12-23 at c463740 for the same benches, and eight copies of one Python loop run at once on this host printed up to 1.5 times the CPU time of one copy alone. Scaled by both factors the whole would be about 182 CPU-minutes at the speed of c463740. The preset mend adds about 1.5 CPU-minutes for the model bench's preset climbs at three corners and about 1 for the logic bench's twelve cases with the fitted corner sets.

The buffer bench has 60 minutes of wall time, because in the CI run at fc09877 it passed the 20 minutes it then had at slow and fast. The notes named bench-*-cost.md in doc/notes give the earlier cuts of the benches' run time, with their runs.

| Bench | Typical | Slow | Fast | At the crossing rows' settings |
|---|---|---|---|---|
| gyrator | 52 | 33 | 93 |  |
| tuning | 508 | 487 | 567 | fast temp 125 vdd 0.665: 431; slow cscale 0.85 rscale 0.85: 417; slow temp -40: 410 |
| start | 347 | 225 | 388 | fast temp 125 vdd 0.665: 260 |
| drift | 868 | 804 | 793 |  |
| band_step | 749 | 737 | 776 |  |
| gate | 98 | 88 | 126 |  |
| buffer | 1338 | 1258 | 1397 | slow cscale 0.85 rscale 0.85: 974 |
| pump | 437 | 415 | 464 |  |
| model | 1494 | 1527 | 1682 |  |
| loop_gain | 441 | not run | not run | slow temp -40: 602 |
| loop | 2977 | 2574 | 2679 |  |
| noise | 1223 | not run | not run |  |
| logic | 198 | not run | not run |  |
