# okegyratorsynth datasheet

okegyratorsynth multiplies a 250 MHz reference by N = 16 to 19 to make 4.00 to 4.75 GHz on ASAP7 at 0.7 V. This first cut is a schematic design: every analog block is transistors with ideal resistors and capacitors, and no layout exists. The control logic, the block models, the noise budget and the pump and buffer benches are later parts; `signoff/pending` lists them with every row not met yet.

Every figure below names its run and comes from transistor netlists simulated with ngspice (BSIM-CMG through OSDI), with junction areas from the fin count and estimated wire loads.

## Ports of the analog top

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.665 to 0.735 V |
| ref_in | in | 250 MHz CMOS reference |
| clk_out | out | CMOS clock, loaded by BUFx12f_ASAP7_75t_R and 1 fF |
| pre_clk | out | prescaler output, for the logic's band search |
| duty_hi | out | duty detector decision |
| band0 to band3 | in | band code, band0 the least significant bit, code 0 the slowest |
| swallow0, swallow1 | in | swallow count S, N = 16 + S |
| trim0 to trim3 | in | duty trim, offset binary, 8 neutral |
| enable | in | bias and oscillator on |
| preset | in | ties vctrl to vmid |
| pfd_en | in | releases the PFD; low holds up and dn low |
| det_en, det_swap | in | detector on; detector inputs swapped |

## Oscillator

Each gyrator cell has a common-source transistor from its inductor node x to node1 and a source follower from node2 back to x. The feedback resistor bank runs from node1 to node2, and its delay turns the cell's input resistance negative near the tank's resonance, so the pair needs no cross-coupled transistors. The two cells share their tail current source, which cancels the gyrator for the common mode, so the pair oscillates in antiphase. The tank capacitance at x is an inverted MOS capacitor.

Band bits short segments of the feedback resistor and add tail current. vctrl tunes through two varactors: the one at node1 covers the lower half of the control range and the one at node2 the upper half. A 60 fF capacitor and a 100 kOhm resistor hold node2 near the supply, which keeps the tail in saturation at the top bands.

### Tuning range

From the tuning bench of the CI run of 2026-12-21 at 6ebf868 (transistors, both converters as load):

| Corner | Lowest (band 0, 0.15 V) | Highest (band 15, 0.55 V) | Smallest overlap | Band 0 and 15 at vmid |
|---|---|---|---|---|
| typical | 2.68 GHz | 5.60 GHz | 51 % | 2.94 and 5.30 GHz |
| slow | 2.31 GHz | 4.62 GHz | -100 % (band 7 stops above 0.15 V) | 2.50 and 4.37 GHz |
| fast | 2.99 GHz | 6.52 GHz | 62 % | 3.37 and 6.16 GHz |

The slow corner misses range_high and band_overlap. At 125 C and 0.665 V the cells' negative conductance falls to a few percent of the tank's, so band 7 stops and band 15 tops out below 4.75 GHz.

![Tuning curves](tuning_curves.png)

### Drift at a fixed band

`make drift` holds the band that the search picks for 4.00 and for 4.75 GHz and moves temperature over -40 to 125 C and supply over 0.665 to 0.735 V at each process corner. In the drift run of 2026-12-21 (the drift bench through `signoff sim` on the circuit of 34cd628, transistors) the frequency moved by up to 17 % at the slow process, more than the band's control range leaves, and at 125 C some bands stop (band 13 at the typical process, band 6 at the fast process). The band set does not yet hold lock over temperature; `signoff/pending` carries this as frequency_drift.

## Closed loop

From the loop bench of the same CI run (transistors). The loop bench runs the whole transistor deck. It picks the band as the logic's search does (bits from the top at vmid, then the nearer of the last two codes), trims vctrl once in a free run with the PFD held in reset, then starts the reference 200 ps ahead of the feedback clock and runs 260 ns.

| Corner | Band | Lock error, last 20 cycles | Power in lock at 4.75 GHz |
|---|---|---|---|
| typical | 13 | 4.7 ps | 1.57 mW |
| fast | 10 | 1.0 ps | 2.01 mW |
| slow | none reaches 4.75 GHz | not run | not run |

![Lock transient](lock_transient.png)

## Bench run time

CPU time of each bench's ngspice runs, printed as "bench cpu seconds" in the CI log of the CI run of 2026-12-21 at 6ebf868 (.ci/run on a clean clone, the stock ngspice 45, one thread a run). The whole CI run took 40 minutes of wall time on 8 cores.

| Bench | What runs | Typical | Slow | Fast |
|---|---|---|---|---|
| gyrator | 16 AC analyses of the cell pair | 40 s | 17 s (8 bands with no oscillation point) | 38 s |
| tuning | 16 runs of 5 control steps | 522 s | 514 s | 596 s |
| loop | band search, control scan, 2 free runs, 260 ns closed loop | 1592 s | stops after the search | 1698 s |

The closed loop at typical takes 26.5 minutes, over the 20 minutes aimed for and under 30. The specification's two-run form (behavioural oscillator and dividers for the settling run, ten reference cycles on transistors started in lock) is planned for the corners, since each transistor loop run costs a core for close to half an hour. The drift bench is a make target, not part of CI.
