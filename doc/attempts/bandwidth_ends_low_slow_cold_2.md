# bandwidth_ends_low_slow_cold, attempt 2

Change: a pump leg that grows with vctrl. An slvt device of 16 fins with its gate on the buffered copy of vctrl and 10 kOhm in its source feeds a 48-fin PMOS mirror into the pump's sink diode, so the current rises towards the top of the control range, where the gain falls.

Result (model bench, `signoff sim ... model` at slow with -40 C and at fast, 2026-12-22, model fitted to the schematic): at slow and -40 C the pump current went from 28 uA at vctrl = 0.15 V to 43 uA at 0.55 V, and the smallest bandwidth at the ends rose from 5.70 to 7.87 MHz against 8 (band 13 at N = 19, vctrl = 0.55 V). At the fast corner the same leg gave 65 uA at 0.55 V, because its threshold is lower there, and the bandwidth reached 17.0 to 17.3 MHz at the lock points and 20.1 MHz at the top of the range, against 16, with 51.9 deg of phase margin. The change was not kept.

A leg driven by vctrl gives the most current where the transistors are fastest, which is the opposite of what the slow and cold crossing needs. The design as built gives 5.70 MHz there (model bench, CI run at 4370b41).
