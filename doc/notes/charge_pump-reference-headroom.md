# Charge pump: reference degeneration starved the bias sink at slow and cold

The first reference diode carried 12 kohm of source degeneration (120 mV at 10 uA) to cut the mirror mismatch of the band legs. In pump_match at slow and cold (ss, 0.665 V, -40 C, schematic) icp_ref sat at 0.26 V. The bias block's icp_ref sink has its source at vdd/3, 0.22 V, so it would have had about 40 mV of drain voltage.

All the degeneration resistors were scaled down to 55 mV at the reference density (5.5 kohm for the reference diode). icp_ref is now 0.34 V at slow and cold and 0.42 V at typical. With the bias block in place the reference current is 8.2 uA at slow and cold, which is the intended V/R value at rscale = 1.15.

The smaller drop leaves the reference mirror as the largest part of the absolute pump current spread, about 3.9% of the 6.6% sigma at typical.
