# Bias: a core pair offset stopped the oscillator at slow with low passives

The buffer bench on slow transistors (ss, 0.665 V, 125 C) with resistors and capacitors at 0.85, a crossing of the specification's ranges, stopped at seed 79 with "0 clock periods at code 11" (signoff sim, 2026-12-22, schematic). The oscillator ran in band 10 at vctrl 0.3435 V, the bench's preset for 4.75 GHz, and the duty rows got no value. The three corners and the other crossings pass.

A scratch rerun of the seed's deck at code 8 with the oscillator nodes saved showed the differential swing falling from 134 mV after the start kick to 1.8 mV at 12 ns. The tail node sat at 15 mV and x at 0.19 V. Without threshold offsets the same deck held 127 mV at 4.75 GHz, with the tail at 35 mV. The buffer bench draws offsets only for the bias, the converters, the detector and the gate, and the offsets of the constant-gm core pair alone (Nunit -12.5 mV, Nwide +0.4 mV) stopped the oscillator in the same way.

The core sets its current from n·Vt·ln(4) across Rgm, about 60 mV at 125 C. A threshold difference between Nunit (12 fins) and Nwide (48 fins) adds to that drop, and its sigma is 4.8 mV, so the oscillator reference has a sigma of about 8%. Seed 79 is 2.7 sigma out and raised the bench's supply current from 2.11 to 2.47 mA. With the passives at 0.85 the reference is already high (ivco_ref 95 uA against 65 uA at the slow corner), because gm follows 1/Rgm. A higher follower current pulls x down by the follower's gate-source voltage, the tail follows x, and the tail legs leave saturation, so the cell loses its negative resistance. At the slow corner, with the passives at 1.15, the same offsets leave the tail at 38 mV and 152 mV of swing. The tuning bench's start rows cut the bias to 60%, which raises the tail, so no row covers a reference that runs high.

The core pair now has four times the fins: Nunit at 48 fins, Nwide at 192, Rgm at 0.935 kOhm, the three feeds and Ndrive at 32 fins, Ndrive_enable at 8 and Nivco at 48 fins (one unit). Every core offset is then halved. In a copy of the project, before the other changes of the same day, ivco_ref moved by -1.4%, -0.9% and -1.9% at typical, slow and fast (54.65, 64.75 and 50.41 uA), the core still settled within 27 to 33 ns of enable, and the buffer bench at the crossing passed with a trimmed duty of 50.71% and no confirm error. The tail keeps only 35 mV at this crossing without offsets, so any further rise of the reference meets the same limit. The case is kept as the row duty_cycle_slow_fast_passives.
