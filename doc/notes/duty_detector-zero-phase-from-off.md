# Detector: the logic's zero phase is too short from off

The model bench times the detector's auto-zero the way the logic drives it: det_en and det_zero rise together with the detector off before. The stored difference of seed 67, the seed whose storage moves most, comes within 1 % of its change 149 ns after det_en rises at typical, 141 ns at slow, 175 ns at typical with -40 C and 286 ns at slow with -40 C. At the end of the logic's 64 ns phase it is 15.4 mV short of its settled value at typical, 7.5 mV at slow, 34.6 mV at typical with -40 C and 57.7 mV at slow with -40 C (model bench, `signoff sim signoff/okegyratorsynth.toml model --corner typical` at da6b9df and `--corner slow` at 99ffb6c, 2026-12-23, schematic; each command also runs the slow and cold row's setting at its corner).

Scratch runs of the same deck at typical, with the duty ramped slowly after the zero phase, read the threshold directly. After 64 ns from off, seed 67 switched at 50.224 % against 50.477 % after 240 ns, and the detector without mismatch at 50.448 % against 50.501 %. So after the logic's phase the worst seed sits 0.28 % below the settled nominal threshold, while the architecture allows 0.2 % for the offset left after auto-zero.

The reset switches take the storage capacitors' inner plates to clkb_average, which sits behind the averaging filter's 300 kOhm. While the detector is off those plates float near 0.11 V. When det_zero rises, the charge they draw pulls clkb_average, the preamplifier's common input, down, so the preamplifier's tail starves. Its gain, and with it the stored difference, then recovers with the filter's time constant of about 30 ns. The buffer bench does not show this, because it solves its operating point with det_zero high, which is the settled end of the phase.

Because the measured zero time is longer than the logic's phase, the models take the offset before auto-zero (-1.15 % at typical, -1.35 % at slow). The model bench's start-ups then end one code low, outside the trim window (trim 7 at 49.03 % at typical, trim 8 at 48.70 % at slow), and it prints startup_failures = 2 at both corners.

## Fix

The duty trim's auto-zero phase is now 80 reference cycles (320 ns), which covers 286 ns at slow with -40 C, and its timer is 7 bits wide. The trim takes 256 ns longer, and because the trim, not the lock, is the last step before the gate opens, the gate opens 256 ns later: at 2.378 us instead of 2.122 us at typical and slow, with lock still declared at 1.926 us (model bench start-ups, `signoff sim signoff/okegyratorsynth.toml model --corner typical` and `--corner slow` at d802f6c, schematic and model). Both start-ups at each corner then pass, with startup_failures = 0. The logic bench's typical models take a zero time of 150 ns, near the typical reading, so that its cases run with a stored offset that settles well inside the phase. Resetting the plates from a low-impedance copy of the common level instead of clkb_average would also shorten the phase, and is left as it is.
