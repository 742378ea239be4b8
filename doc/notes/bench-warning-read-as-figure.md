# Benches: a Python warning was read as a figure

A run of the band step bench at slow (bench at 3f8a6e9, `signoff sim build/bandstep.toml band_step --corner slow`, schematic) reported a figure `direction=none` beside its own figures. The settling fit had printed "RuntimeWarning: overflow encountered in exp" together with the source line that raised it, `direction = math.copysign(1.0, final - before)`. signoff takes every printed line of the form `name = value` as a figure, so it read the quoted source line as one and found no number in it.

The overflow came from curve_fit trying very short time constants on a time axis in seconds. The fit now works in nanoseconds, with bounds on both parameters, and runs under numpy's errstate with overflow ignored, so it prints no warning. Its results are unchanged: the runs at typical and slow from that commit refit with the new code agree in the time constant and the deviation to the third digit.

Every bench's output is read for figures, so a warning printed by a library can add a figure, or make a figure's line unreadable. Keep library warnings out of a bench's standard output.
