# Buffer bench: output path read away from 4.75 GHz

The buffer bench presets the oscillator with the band and vctrl at which the oscillator bench, without mismatch, reads 4.75 GHz. In the CI run at 4370b41 the first seed's run through every code read 4.82 GHz at fast, so the duty of the row was read 1.4 % above its frequency.

## Cause

The main cause is mismatch. The path deck gives the bias block its threshold offsets, and they move the oscillator's current. At the preset vctrl the eight seeds' output paths ran between -4.6 % and +4.3 % of 4.75 GHz at typical (buffer bench at 758f4cd, schematic), and their oscillators between -6.8 % and +8.4 % at fast (the oscillator deck with each seed's bias and converter offsets, buffer bench at 43221fe, schematic). The path also loads the oscillator otherwise than the oscillator bench does, which moved the frequency by a further -0.5 to -0.9 %.

## Fix

Each seed's vctrl is now set as the loop would set it:
- Each seed's oscillator is first run in the oscillator bench's deck with the seed's bias and converter offsets, at the preset vctrl and 50 mV away. That deck costs about 8 CPU-seconds, half of a path run.
- The first seed's path is tuned by short runs at the neutral code from the vctrl that this probe gives, and its run through every code then gives the path's loading on the oscillator deck.
- Every other seed starts at the vctrl given by its probe and that loading. Its run stops after the neutral code when that code lies more than 0.2 % from 4.75 GHz, and starts again at a corrected vctrl.
- At most two corrections are made. The bench stops when any reading lies more than 0.5 % from 4.75 GHz, and path_frequency_error_pct gives the worst reading.
- The first code is read 7 ns after the start-up kick instead of 1 ns, because the frequency settles over the first few ns.

A step of vctrl inside a run does not serve, because the varactor gates take tens of ns to follow it, and the duty moves with them.

## Result

| Run | First runs within 0.2 % | Readings from 4.75 GHz |
|---|---|---|
| typical | 5 of 7 | -0.05 to +0.15 % |
| typical, passives 0.85 | 5 of 7 | -0.06 to +0.14 % |
| fast | 4 of 7 | -0.07 to +0.20 % |

The runs were `signoff sim signoff/okegyratorsynth.toml buffer --corner typical` and `--corner fast`, at 43221fe, on the schematic. Before the probes, every seed but one at typical needed a second run and one needed a third (buffer bench at 758f4cd). The probe extrapolates linearly, so a seed far off, such as seed 41 at fast at +1.24 % on its first run, still needs one correction.

The band stays the one that the search picks for the oscillator without mismatch, so a seed's vctrl ends anywhere between 0.27 and 0.47 V. For a seed whose oscillator runs 7 % slow or fast, the logic's search would pick a neighbouring band instead, and the duty at that band was not run.

The first seed's tuning runs are gone. Every seed, the first included, now runs in one adaptive run that reads its frequency on its first code, 8.75 ns after the start, and starts again at a corrected vctrl when it lies more than 0.2 % from 4.75 GHz (see "Buffer bench: CPU time a corner").
