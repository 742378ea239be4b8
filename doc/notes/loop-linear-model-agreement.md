# Loop: linear model a fifth of the step behind the transistors

The linear loop model gives the bandwidth and phase margin rows, and the loop bench compares its phase-step response with the transistor deck as step_agreement_linear_pct. In the CI run at commit 52c1daf the model trailed the transistors by 19.4, 21.1 and 20.7 % of the 200 ps step at typical, slow and fast. At typical it read 190 ps at the first edge after the step and 87 ps at the third, where the transistors gave 153 and 60 ps. The SystemVerilog block models agreed with the transistors within 3.3 to 4.3 % in the same runs.

## Cause

The model spread the pump's charge evenly over the reference period, as a current Icp e/T, and delayed it by half a period for the sampling. The pump does not work that way. It delivers the whole charge Icp e in one pulse at the reference edge, and the pulse (the error plus the 30 ps reset pulse) is short against the 4 ns period. C2 takes the charge at once, so vctrl jumps by Icp e/C2 (39 mV for 200 ps at typical) and falls back into C1 through R with R C1 C2/(C1 + C2), which is 2.36 ns at typical. The oscillator therefore gets 82 % of the proportional correction before the next feedback edge, in the cycle of the error. The half-period delay held that correction back, so the model's first edges trailed and its margin was low by about 6.5 deg.

The other candidates were checked against the CI traces. The step convention matches, because all three columns read 200 ps at cycle 0. Moving the charge later by the PFD delay and half the pulse width changed the agreement by at most 0.3 %. The reset pulse turns both sources on together and adds no charge beyond their mismatch, which the pump bench's static phase covers.

## Fix

The model is now sampled at the reference edges. An error e at edge k moves the feedback edge m periods later by Kvco/(N fref) times the integral of vctrl up to it. Summed over m, this gives the sampled loop gain

L(z) = Icp Kvco/(N fref) [T/(C1 + C2) z/(z - 1)^2 + R (C1/(C1 + C2))^2 (1 - a) z/((z - 1)(z - a))], with a = exp(-T/(R C1 C2/(C1 + C2))).

The bandwidth is the unity-gain frequency of L(exp(j 2 pi f T)) below fref/2, and the phase margin is read there. The step response is 1/(1 + L(z)) at each edge. The tests check the model against a loop whose C2 and integral path are negligible, where each edge keeps 1 - Icp Kvco R/(N fref) of the error, and against the continuous loop gain summed over the reference's images.

| Corner | step_agreement_linear_pct before | after |
|---|---|---|
| typical | 19.38 | 2.68 |
| slow | 21.08 | 5.45 |
| fast | 20.69 | 8.34 |

These figures come from the transistor traces of the CI run at 52c1daf, with the model rebuilt from that run's parameters by tools/loop_refit.py. The loop bench rerun at typical (signoff sim signoff/okegyratorsynth.toml loop --corner typical, commit 85787c6, transistors against the model) printed 2.6831 % and the same transistor trace.

What remains at fast is the gain. The lock point lies at 0.3755 V, 8 mV above the scan point at vmid, where the five-point tuning curve changes slope from 3.74 to 3.08 GHz/V. The linear model takes 3.74 GHz/V. The block models read the curve segment by segment, so they follow the lower slope while the step pulls vctrl down, and they lie closer to the transistors there (3.9 %). With 10 % less gain the linear model's fast figure would be 3.0 %.

## Loop figures

The half-period delay rows are the model bench's figures in the CI run at 52c1daf. The sampled rows are rebuilt from that run's parameters and pump sweeps (python3 tools/loop_refit.py on the run's model folders), so they come from the model fitted to the transistor benches of that run:

| Corner | Model | bandwidth_mhz | phase_margin_deg | bandwidth_ends_low_mhz | bandwidth_ends_high_mhz | phase_margin_ends_deg |
|---|---|---|---|---|---|---|
| typical | half-period delay | 12.399 | 60.00 | 11.534 | 13.034 | 59.53 |
| typical | sampled | 12.576 | 66.65 | 11.687 | 13.231 | 66.49 |
| slow | half-period delay | 12.120 | 61.38 | 8.987 | 11.532 | 61.94 |
| slow | sampled | 12.263 | 68.07 | 9.064 | 11.661 | 68.32 |
| fast | half-period delay | 15.049 | 56.04 | 13.907 | 15.217 | 55.93 |
| fast | sampled | 15.371 | 63.77 | 14.180 | 15.546 | 63.74 |
| slow, -40 C | half-period delay | 9.855 | 62.91 | 5.904 | 11.215 | 62.32 |
| slow, -40 C | sampled | 9.948 | 68.73 | 5.939 | 11.337 | 66.87 |

The model bench rerun at typical and fast with the sampled model (signoff sim signoff/okegyratorsynth.toml model --corner typical, and --corner fast, commit 1aa4e06) printed the same figures as the sampled rows.

Every row stays within its limits, except bandwidth_ends_low at slow and -40 C, which was already out of reach (see "Loop: bandwidth at the top of the control range below 8 MHz when slow and cold"). The highest bandwidth, 15.55 MHz at fast with band 5 at 0.55 V, is 0.45 MHz from the 16 MHz limit.

## Noise budget

The noise bench takes its loop transfers from the same model. The pump acts on samples of the error, so L(z) closes the loop, while the correction reaches the output through the continuous loop gain G(s). A reference time error reaches the output as G/(1 + L), and the oscillator's own as 1 - G/(1 + L). Well inside the loop the pump's noise current is then 1 - Icp Kvco R/(2 N fref) of N/(Icp f0) for a filter without C2, because each pump kick leaves a sawtooth of the output phase whose mean lies below the sampled error.

The jitter falls by a tenth, mostly in the oscillator's share near the loop's bandwidth, where the old model's half-period delay raised the peaking. The figures come from the noise bench at typical (transistor sensitivity and device noise, loop transfers from the model):

| Source | CI run at 52c1daf (ps rms) | signoff sim ... noise --corner typical at aa61683 (ps rms) |
|---|---|---|
| oscillator | 2.926 | 2.598 |
| bias | 0.546 | 0.497 |
| pump | 0.339 | 0.299 |
| filter resistor | 0.587 | 0.520 |
| divider and PFD | 0.250 | 0.233 |
| output path | 0.169 | 0.169 |
| reference | 0.150 | 0.140 |
| jitter_ps | 3.0733 | 2.7321 |
