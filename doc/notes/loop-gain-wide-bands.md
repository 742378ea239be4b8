# Loop: bandwidth near 30 MHz after the bands were widened

The model bench's runs of 2026-12-22 on the oscillator with bands about 30% wide (schematic) gave a loop bandwidth of 30 to 36 MHz and a phase margin of 14 to 20 degrees at all three corners. The pump gave 55 to 81 uA, and the impedance fit at vctrl found C2 = 232 fF, of which 98 fF was the filter's own.

The pump and filter were still those of the first cut, whose bands were 8% wide. With the wider bands Kvco/f is 0.72 to 0.76 per volt at typical, 3.6 times the plan's value, and the pump's legs still raised Icp with the code by 1.78 uA a step. The oscillator's varactors add about 134 fF at vctrl, so the pole capacitor seen by the loop was more than twice its design value.

At 25 kohm the loop would need about 18 uA for 12.5 MHz, below the 30 uA floor of the plan. The filter therefore follows the floor rule (12.5 kohm, 5.48 pF and 196 fF in total). The filter's own pole capacitor is 62 fF, so that the varactors bring the total to the design value. The fit at typical now finds 12.43 kohm, 5.484 pF and 193 fF.

The pump current follows 1/(Kvco/f) of each code from the tuning bench at typical (geometric-mean slope over 0.15 to 0.55 V, divided by the frequency at vmid). The legs are counted in units of one fin at the reference density. Code 0 has 172 units, and the bits add 3, 1, -1 and -4 units (band2 and band3 switch legs that run while their bit is low). The fit is within 0.4% at every code.

| Code | Kvco/f (1/V) | 172/(Kvco/f) scaled to code 0 | Units | Fit error |
|---|---|---|---|---|
| 0 | 0.735 | 172.0 | 172 | 0.0% |
| 1 | 0.725 | 174.4 | 175 | +0.4% |
| 2 | 0.731 | 172.9 | 173 | 0.0% |
| 3 | 0.720 | 175.6 | 176 | +0.2% |
| 4 | 0.737 | 171.5 | 171 | -0.3% |
| 5 | 0.726 | 174.1 | 174 | -0.1% |
| 6 | 0.733 | 172.5 | 172 | -0.3% |
| 7 | 0.721 | 175.3 | 175 | -0.2% |
| 8 | 0.754 | 167.7 | 168 | +0.2% |
| 9 | 0.740 | 170.8 | 171 | +0.1% |
| 10 | 0.747 | 169.2 | 169 | -0.1% |
| 11 | 0.734 | 172.2 | 172 | -0.1% |
| 12 | 0.757 | 167.0 | 167 | 0.0% |
| 13 | 0.743 | 170.1 | 170 | -0.1% |
| 14 | 0.751 | 168.3 | 168 | -0.2% |
| 15 | 0.738 | 171.3 | 171 | -0.2% |

A 2:1 sink mirror halves the leg current into Icp, which keeps the legs' fins whole. The size of one unit is set by the reference diode (see charge_pump-corner-spread).
