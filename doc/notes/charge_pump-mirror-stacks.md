# Charge pump: mirror set rebuilt as degenerated lvt stacks

The DN sink, the UP source and their replica copies are stacks of two lvt devices over a source resistor, 132k/nfin for the DN sink and 1.2 kOhm for the UP source. The DN sink and its replica have 2 x 128 fins at l = 40 nm, the UP source and its replica 2 x 256 fins at l = 20 nm, and the sink diode 2 x 240 fins. The amplifier's three sinks on nbias are copies of the diode stack at its density (2 x 13, 2 x 13 and 2 x 30 fins, each over its own 132k/nfin resistor).

## Cause

The former set was slvt stacks of 2 x 32 fins with no source resistor. At 15 mV/sqrt(nfin) each device had a threshold offset sigma of 2.65 mV. With the pump at about 1.2 uA a fin, that is several percent of current, and the pump bench gave a UP/DN ratio sigma of 7.2 to 10.2 % over its 8 seeds (signoff sim at e041dc1, schematic), against the 3 % that the plan gives the mirrors.

## Fix

More fins cut each offset, and the resistor's drop divides what is left by 1 + gm·R. With the 8 seeds on one group of devices at a time (scratch operating points of the pump bench's match deck at typical, schematic), the DN sink with its replica gives 1.8 % and the UP source with its replica 1.6 to 1.8 %. The UP source runs at 0.15 uA a fin, so its resistor drops only 20 mV and it gains less from degeneration than the DN sink (40 mV).

The diode sets Icp. At 2 x 240 fins the DN current at vctrl = 0.35 V is within 0.2 % of the former set's at the three corners (scratch operating points from the pump bench's match deck, both switches on, no mismatch, band 10 at every corner):

| Corner | Former set | New set, diode 2 x 239 | 2 x 240 | 2 x 241 |
|---|---|---|---|---|
| typical | 38.41 uA | 38.63 uA | 38.47 uA | 38.31 uA |
| slow | 32.59 uA | 32.79 uA | 32.65 uA | 32.52 uA |
| fast | 47.26 uA | 47.47 uA | 47.27 uA | 47.08 uA |

The new set has a higher output resistance, so Icp moves less with vctrl. At typical it is 37.0 uA at 0.15 V and 38.9 uA at 0.55 V, against 36.0 and 39.3 uA before.

## Amplifier sinks

The diode's source resistor raises nbias by about 40 mV. A plain device on nbias takes that drop as extra drive, and its current no longer follows Icp over the corners. The same operating points give these currents (the n tail at vctrl = 0.35 V):

| Sink | Target | slvt, 2, 2 and 4 fins (former) | lvt, 2, 2 and 4 fins, diode 2 x 241 | Copies of the diode stack |
|---|---|---|---|---|
| Nbias_sink, typical / slow / fast | about 4 uA | 5.20 / 4.35 / 6.51 | 3.43 / 2.40 / 5.14 | 3.94 / 3.35 / 4.84 |
| Ntail_n | about 4 uA | 4.62 / 3.98 / 5.64 | 3.08 / 2.22 / 4.48 | 3.80 / 3.25 / 4.65 |
| Nsecond_sink | about 9 uA | 10.40 / 8.70 / 13.01 | 6.84 / 4.80 / 10.24 | 9.09 / 7.74 / 11.16 |

Plain lvt devices spread by a factor of 2.1 from slow to fast. The copies spread by 1.45, as Icp does. The n tail is still starved at vctrl = 0.15 V (0.6 uA at typical), as before, because the p pair does the work there.

## Results

Every figure below is from signoff sim at commit 003d88f, schematic, unless it says otherwise.

| Bench, corner | Figures | cpu s |
|---|---|---|
| pump, typical | static phase 7.05 ps, spur -64.7 dBc, reset pulse 31.2 ps, pump_ratio 1.045, pfd hold 0.13 mV, mirror_sigma_pct 3.17 | 151.5 |
| pump, fast | static phase 7.20 ps, spur -63.1 dBc, reset pulse 24.5 ps, pump_ratio 1.046, pfd hold 0.09 mV, mirror_sigma_pct 3.43 | 156.7 |
| pump, slow | stopped, because the lock deck at vctrl = 0.55 V finds no operating point for seed 67 (see below). Its match runs gave a sigma of 2.57, 2.67 and 2.90 % | not printed |
| model, typical | bandwidth 12.40 MHz, ends 11.53 to 13.03 MHz, phase margin 60.0 deg, at the ends 59.5 deg, lock time 1.93 us | 256.5 |
| model, fast | bandwidth 15.05 MHz, ends 13.91 to 15.22 MHz, phase margin 56.1 deg, at the ends 55.9 deg | 360.9 |
| model, slow | bandwidth 12.10 MHz, ends 8.97 to 11.51 MHz, phase margin 61.4 deg, at the ends 62.0 deg | 273.6 |
| model, slow at -40 C | ends 5.90 to 11.21 MHz (bandwidth_ends_low_slow_cold, out of reach, was 5.70) | 308.7 |
| model, slow, wire_scale=2 | bandwidth 10.46 MHz, ends 8.16 to 11.06 MHz, phase margin 62.8 deg, at the ends 63.0 deg | 234.1 |
| model, fast, wire_scale=2 | bandwidth 12.31 MHz, ends 13.33 to 14.52 MHz, phase margin 56.9 deg, at the ends 55.8 deg | 443.7 |
| loop, typical | lock error 3.06 ps, model agreement 3.25 %, power 1.78 mW | 1111.2 |
| loop, slow | lock error 1.35 ps, model agreement 4.38 %, power 1.75 mW | 984.5 |
| loop, fast | lock error 1.25 ps, model agreement 3.86 %, power 1.93 mW | 1139.2 |
| noise, typical | jitter 3.05 ps rms, of which the pump 0.34 ps | 548.1 |

Every row that these runs measured is met, apart from the slow and cold one that is already out of reach. The former set gave 12.37 MHz, 11.6 to 12.7 MHz and 60.0 deg at typical and 15.07 MHz, 13.6 to 15.4 MHz and 56.0 deg at fast (CI run at eafeab0, model). Because Icp now falls by about 1 % at vctrl = 0.55 V, the smallest bandwidth at slow with doubled wire loads is 8.16 MHz, where the CI run at eafeab0 gave 8.23 MHz.

## Mirror sigma on 8 seeds

With 132k/256 on the UP source the pump bench's mirror_sigma_pct stayed above 3 % at typical (3.17) and fast (3.43). The 8 seeds are a small sample, and the standard deviation of a sigma estimated from 8 draws is about 27 % of the sigma. The same match deck with 64 seeds (seeds 1 to 64, scratch operating points, schematic) gives 2.36 to 2.50 % at typical, 2.08 to 2.50 % at slow and 2.56 to 2.62 % at fast, with a worst I_strong/I_weak of 1.09. The former set gives 6.7 to 6.9 % at typical on the same 64 seeds. On the bench's 8 seeds the DN and UP errors add rather than partly cancel. With only the eight mirror devices offset they give 2.97 % at typical, where the two groups' 1.8 % taken as independent would give 2.5 %.

The UP source runs at 0.15 uA a fin, so 132k/256 drops only 20 mV across it. Its resistor and the replica's are therefore 1.2 kOhm, about 45 mV at 38 uA. With them the pump bench meets every row with mirror_sigma_pct under 3 % at the three corners (signoff sim at 003d88f with the 1.2 kOhm resistors, schematic):

| Corner | static phase | spur | reset pulse | pump_ratio | pfd hold | mirror_sigma_pct | cpu s |
|---|---|---|---|---|---|---|---|
| typical | 7.07 ps | -64.7 dBc | 31.2 ps | 1.040 | 0.13 mV | 2.67 | 146.3 |
| slow | 8.59 ps | -57.2 dBc | 42.5 ps | 1.074 | 0.29 mV | 2.86 | 130.4 |
| fast | 7.23 ps | -63.1 dBc | 24.5 ps | 1.038 | 0.09 mV | 2.81 | 145.5 |

The DN current, and with it the loop's figures above, does not depend on the UP resistor, because the replica amplifier sets pgate so that the UP current matches DN.

## Slow lock deck operating point

At slow the lock deck at vctrl = 0.55 V stops for seed 67, in the combined run and in the run of its own: ngspice reports "trouble with node xbias.core_drive" after gmin and source stepping fail. The deck without mismatch converges, and so does seed 67 once a nodeset of 0.48 V on pgate and 0.54 V on the amplifier's first stage is added. The operating point it then finds is an ordinary one (pgate 0.48 V, replica 5 mV below vctrl). With that nodeset added to every deck, the pump bench run outside signoff at slow (schematic) gives a static phase of 8.82 ps, a spur of -57.0 dBc, a reset pulse of 42.5 ps, a pump_ratio of 1.065, a pfd hold of 0.29 mV and a mirror sigma of 2.89 %, in 199.1 CPU-seconds. With the 1.2 kOhm UP resistors the slow deck converges for every seed without the nodeset, so the bench carries none. The same nodeset made the typical lock deck at vctrl = 0.35 V lose its operating point for seed 23.
