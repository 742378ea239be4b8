# Charge pump: bandwidth above 16 MHz at fast with Icp set for 12.5 MHz

With the pump current set for 12.5 MHz at typical (36 uA at code 0, reference diode of 24 fins), the model bench of 2026-12-22 (schematic) gave these bandwidths over the four picked bands, at the lock points and with vctrl at 0.15 and 0.55 V:

| Corner | Bandwidth | Phase margin |
|---|---|---|
| typical | 12.3 to 13.8 MHz | 59.1 deg or more |
| slow | 9.5 to 12.0 MHz | 61.5 deg or more |
| fast | 13.0 to 17.1 MHz | 54.4 deg or more |

Band 2 at fast with vctrl at 0.55 V reached 17.07 MHz, over the 16 MHz limit.

The loop gain moves with the corner more than the plan allowed. Icp·R, which the plan takes as fixed, was 0.44 V at slow, 0.46 V at typical and 0.49 V at fast, because the reference current does not follow the resistor spread exactly. Kvco/f of the N = 19 band (geometric-mean slope over the frequency) was 0.67, 0.74 and 0.81 per volt. At fast the slope also rises toward 0.55 V, where Icp is 2% above its vmid value. The gain then spans 0.76 to 1.37 of the typical value, while the window of 8 to 16 MHz holds 0.65 to 1.28.

The span of 1.8 fits the window's 2.0, so the whole span was moved down. The reference diode has 27 fins instead of 24, with its resistor at 132k/27, so that every leg runs at 0.89 of its former current and the per-code fit is unchanged. Icp is 32 uA at code 0. The legs' resistors keep the reference density, and the source drop is 49 mV.

| Corner | Bandwidth | Phase margin |
|---|---|---|
| typical | 11.2 to 12.2 MHz | 60.2 deg or more |
| slow | 8.7 to 11.0 MHz | 62.3 deg or more |
| fast | 11.7 to 15.5 MHz | 55.4 deg or more |

These are the model bench runs of 2026-12-22 (schematic) after the change, on the gyrator with a separate load gate in each cell. Note that the margin is about 8% at the slow end and 3% at the fast end. The gyrator change raised the fast corner's slope at 0.55 V after the pump was centred on the earlier cell.
