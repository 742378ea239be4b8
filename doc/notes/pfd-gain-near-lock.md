# PFD and pump: 1.4 to 1.6 times the DC pump current per picosecond near lock

The loop model took the pump's gain from its DC current with both switches held on. Once the model bench read the gain from the net charge per cycle against the feedback edge's offset within 6 ps of the lock point, the bandwidth at lock was 20.1 MHz at typical against 16, and 18.3 to 19.0 MHz at the control range's ends (model bench, signoff sim of 2026-12-24 at 26500fa, model fitted to the schematic). The gain at lock was 1.46, 1.64 and 1.60 times the weaker source's DC current at vctrl 0.15 V, vmid and 0.55 V. The sampled linear model missed the transistor loop's 200 ps step by 26.6 % and the block models, which keep the DC current, missed a 10 ps step by 19.2 % (loop bench, same commit, transistors against the model).

## Cause

Two effects added up.

- Each state node of the PFD rose through a three-high PMOS stack of 3 fins and was read directly by the reset NAND and by the output drivers. The reset ended both outputs a fixed delay after the later state had crossed the NAND's threshold, but the later output's driver had seen only part of that slow rise. Near coincidence the later pulse therefore shortened while the earlier one grew, so the width difference at the pump's pins moved by 1.36 ps per ps of input offset (1.0 beyond 30 ps).
- The pump's switch edges took 14 to 24 ps, and its complements crossed with both switches part off. A pulse of about 30 ps ended before the switching transient had settled, so the pump gave about 46 uA per ps of width difference near lock against its 38 uA DC current.

## Fix

- The PFD restores each state to full swing through two inverters (3 and 12 fins) before anything reads it. A both-high NAND with each level on top of one of two stacks starts a four-inverter delay line, whose output end_b ends both pulses through a gated stage NAND(level, end_b), and only then clears the states through reset = NAND(end_b, pfd_en). Each output's end thus no longer depends on how far its state node had risen. The complements upb and dnb come from NAND(level through a pass gate, end_b through a pass gate), one stage deep like the true outputs, and the output inverters (8 fins) give 8 ps edges.
- The end pass gate is 2 fins, a little slower than the gated stage, so the complement's PMOS turns off after the NMOS switch. With 6 fins the static phase at zero mismatch was -1.8 and -5.4 ps at 0.15 and 0.55 V (typical) and -2.5 and -6.5 ps (slow); with 2 fins it is +1.5 and +0.6 ps, and +0.8 and -0.9 ps.
- The lower gain near lock turns the pump buffer's offset into more static phase. At slow the pump bench's mean less three sigma at 0.55 V came to -19.75 ps against -20. The buffer's input pairs went from 32 to 64 fins and its fold devices from 8 to 48, which brings the offset sigma at 0.15 V from 11 to 6.3 mV (typical).
- The charge deck held vctrl at its level with a source. The loop's vctrl is free on the filter, and there the switches' transients draw on a soft node: a 10 ps offset gave 0.30 fC a cycle free against 0.37 fC held, and a 200 ps offset 6.43 against 7.06 fC (a deck of the PFD, pump, buffer, bias and filter written for this note and run once, typical, band 10, free on the filter with 134 fF for the varactors). The transistor loop followed the held gain's model about 20 % slower on both steps (linear model 12.8 % off at slow against 10, loop bench, signoff sim of 2026-12-24, schematic). The deck now leaves vctrl on the filter, with the varactors' share of C2 taken from the impedance runs with and without the oscillator.
- With that gain, 0.88 to 1.08 times the weaker source's DC current, the sink diode stays at 240 fins and Icp at 128/240 of the leg current. A diode of 256 fins, taken while the deck held vctrl, would bring slow's smallest bandwidth at the control range's ends from 9.1 to about 8.6 MHz by the ratio of the currents (an estimate, not run).

## Attempts on the way

Each figure is the ratio of the gain at lock to the gain beyond 30 ps, with vctrl held at 0.35 V, typical, band 8, on decks of the transistor PFD, pump, buffer, filter and bias written for this work; the first row is the model bench's ratio to the DC current at 26500fa.

| Change | Ratio | Why it was left |
|---|---|---|
| none | 1.46 to 1.64 | the fault |
| wider state stacks, 6 to 12 fins | 1.04 to 1.24 | both outputs overlap 35 to 41 ps, which leaves little of the reset pulse row's 50 ps at slow |
| a restoring PMOS on each state node | 1.30 to 1.39 | the state node still rises slowly to the threshold |
| reset gated after a delay, states read unrestored | 1.36 | the drivers still see the partial rise |
| restored levels, delay line, gated end (this fix) | 1.02 to 1.11 | kept |

The charge deck's time step also matters: with a 20 ps limit the gain read 3 to 4 % high against 4 ps, which the bench now uses.

## After the fix

CI run of 2026-12-24 at fc09877 (model fitted to the schematic for the model bench, schematic for the loop and pump benches):

| Corner | Gain at lock over DC current (0.15 V, vmid, 0.55 V) | Bandwidth at lock | Ends of the control range | Phase margin | Linear model on the 200 ps step | on the 10 ps step |
|---|---|---|---|---|---|---|
| typical | 1.078, 0.955, 0.906 | 12.1 MHz | 10.7 to 14.2 MHz | 66.7 deg | 6.0 % | 4.3 % |
| slow | 1.035, 0.966, 1.009 | 11.9 MHz | 9.1 to 12.1 MHz | 68.1 deg | 7.1 % | 3.5 % |
| fast | 0.957, 0.920, 0.882 | 14.2 MHz | 13.2 to 14.3 MHz | 63.7 deg | 8.4 % | 12.7 % |

The 10 ps step at fast still misses the linear model's 10 % and stands in signoff/pending. The first run at 28eee2b also missed it at typical (11.2 %), because the loop was still closing its release transient, 0.09 ps a cycle, when the step came; the bench now takes a straight line through the four edges ahead of the step as each trace's baseline.
