# Buffer bench: output path read away from 4.75 GHz

The buffer bench presets the oscillator with the band and vctrl at which the oscillator bench, without mismatch, reads 4.75 GHz. In the CI run of 2026-12-22 at 4370b41 the first seed's run through every code read 4.82 GHz at fast, so the duty of the row was read 1.4 % above its frequency.

The main cause is mismatch. The path deck gives the bias block its threshold offsets, and they move the oscillator's current. At the preset vctrl the eight seeds ran between -7.5 and +7.5 % of 4.75 GHz at fast and between -9.2 and +9.6 % at fast with the passives at 1.15, but only between -0.9 and +0.2 % at slow (buffer bench, signoff sim of 2026-12-22, schematic). Without mismatch the path ran 0.3 to 0.8 % away from the preset at the crossings, because it loads the oscillator otherwise than the oscillator bench does. The frequency also settles after the start-up kick, most slowly at slow with the passives at 0.85, where it rose from -0.9 % at 1 ns to +0.4 % at 8 ns and then held. Each seed was therefore read at its own frequency, and the first codes of a run while the oscillator was still settling.

Each seed's vctrl is now corrected as the loop would correct it:
- The first seed is corrected by short runs at the neutral code, before its run through every code.
- Every other seed's run stops after its neutral code when that code runs more than 0.2 % away from 4.75 GHz, and starts again at the corrected vctrl.
- The first correction takes the slope of the oscillator bench's scan in the picked band, and a second one takes the slope between the seed's two runs.
- At most two corrections are made. The bench stops when a reading of any seed lies more than 0.5 % away from 4.75 GHz, and path_frequency_error_pct gives the worst reading.
- The first code is read 7 ns after the kick instead of 1 ns.

A step of vctrl inside a run does not serve, because the varactor gates take tens of ns to follow it. A first version did so. At fast, seed 97 then read 50.15 % and 50.98 % at codes 7 and 8 after the step, and 50.61 % and 51.32 % in the confirming run started at the same vctrl, so the confirming run counted one error. With a run of its own at the corrected vctrl the seed reads 50.68 % and 51.32 %.

The band stays the one that the search picks for the oscillator without mismatch, so a seed's vctrl ends anywhere between 0.21 and 0.52 V at the crossings. For a seed that runs 7 % slow or fast, the logic's search would pick a neighbouring band instead, and the duty at that band was not run.
