# okegyratorsynth datasheet

okegyratorsynth multiplies a 250 MHz reference by N = 16 to 19 to make 4.00 to 4.75 GHz on ASAP7 at 0.7 V. It is a schematic design: every analog block is transistors with ideal resistors and capacitors, and no layout exists. The control logic searches the band, detects lock, trims the duty cycle and opens the output gate once the clock is locked and trimmed. `signoff/pending` lists every row and part not met yet.

Every figure below names its run. "Schematic" figures come from the block netlists simulated with ngspice (BSIM-CMG through OSDI), with junction areas from the fin count and estimated wire loads; "model" figures come from the Python loop model fitted to those benches at the corner. All runs named here are `signoff sim` runs of 2026-12-22 on the working tree that became commit 84d3c92; the buffer and pump runs came before the last change of the gyrator cell (its tuning curves moved by under 0.5 %). The CI run replaces these figures in the README results table.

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

Each gyrator cell has a common-source transistor from its inductor node x to node1 and a source follower from node2 back to x. The feedback resistor bank runs from node1 to node2, and its delay turns the cell's input resistance negative near the tank's resonance, so the pair needs no cross-coupled transistors. The two cells share their tail, and a constant-gm reference biases them, which holds their gm over temperature and supply. Each load gate follows its own node1 at DC and is tied to the other cell's at the oscillation frequency, so threshold offsets between the cells cannot split the pair. Band bits short segments of the feedback resistor and add tail current. vctrl tunes through groups of varactors of four threshold flavours, which keep the slope even over 0.15 to 0.55 V.

| Corner | Lowest | Highest | Smallest overlap | Worst slope ratio | hold_margin |
|---|---|---|---|---|---|
| typical | 3.03 GHz | 6.62 GHz | 87.8 % | 1.13 | 9.2 % |
| slow | 2.78 GHz | 5.59 GHz | 86.0 % | 1.30 | 6.0 % |
| fast | 3.17 GHz | 7.21 GHz | 89.2 % | 1.35 | 9.4 % |

Tuning and drift benches, schematic. Kvco/f lies between 0.72 and 0.76 per volt in every band at typical. With 8 mismatch seeds every band starts at vmid with the core bias cut to 60 % at the three corners (mismatch_dead_bands = 0). At slow and -40 C the slope ratio is 1.91, above the 1.4 of the plan; this is listed as out of reach.

![Tuning curves](tuning_curves.png)

## Loop

The pump current follows 1/(Kvco/f) of each band code, about 33 uA. The filter is 12.5 kOhm in series with 5.48 pF, with 62 fF at vctrl, and the varactors bring the total to about 193 fF.

| Corner | Bandwidth (lock, ends) | Phase margin | Lock time | Lock error | Model agreement | Power |
|---|---|---|---|---|---|---|
| typical | 11.2 to 12.2 MHz | 60.2 deg | 1.93 us | 1.5 ps | 3.4 % | 1.67 mW |
| slow | 8.7 to 10.8 MHz | 62.3 deg | 1.93 us | 2.5 ps | 4.4 % | 1.67 mW |
| fast | 12.5 to 15.5 MHz | 55.4 deg | 1.93 us | 3.9 ps | 4.6 % | 1.86 mW |

Bandwidth, margin and lock time come from the model bench (model); lock error, agreement and power from the loop bench (schematic, N = 19, the largest phase error over the 20 reference cycles before a 200 ps phase step, 200 ns after the loop closes). The pump bench gives a static phase error of at most 8.4, 9.0 and 6.7 ps and a reference spur of -57.8 dBc at slow (schematic, 8 seeds).

![Lock transient](lock_transient.png)

## Output path

After trim the duty cycle at clk_out lies within 49.5 to 50.5 % at every corner with 8 mismatch seeds (buffer bench, schematic); untrimmed it lies between 45.3 % (slow) and 52.2 % (fast). The detector's offset left after auto-zero is at most 0.15 %. The clock gate passes no runt, closed or missing pulse at the three corners (gate bench, schematic).

## Bench run time

CPU seconds of each bench as printed in the runs above (one ngspice thread a run).

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| gyrator | 21 | 18 | 33 |
| tuning | 299 | 235 | 325 |
| drift | 333 | 354 | 243 |
| buffer | 216 | 210 | 264 |
| pump | 153 | 153 | 171 |
| model | 272 | 227 | 314 |
| loop | 1501 | 1253 | 1330 |
