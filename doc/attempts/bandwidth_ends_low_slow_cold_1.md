# bandwidth_ends_low_slow_cold, attempt 1

Change: the pump's sink diode at 45 fins a device instead of 64, so every band's charge-pump current rises by 41 % at every corner.

Result (model bench, `signoff sim ... model` at slow with -40 C and at fast, 2026-12-22, model fitted to the schematic): the smallest bandwidth at the control range's ends at slow and -40 C rose from 5.70 to 7.85 MHz against 8, with band 13 at N = 19 and vctrl = 0.55 V the lowest. At the fast corner the bandwidth became 16.9 to 19.9 MHz at the lock points and 17.8 to 20.3 MHz at the ends, against 16, and the phase margin fell to 51.8 deg. The change was not kept, because it breaks the bandwidth rows at the fast corner and still misses 8 MHz at slow and cold.

The gain at slow and -40 C falls by a factor of 2.0 from vctrl = 0.15 V to 0.55 V within every picked band, which is exactly the 8 to 16 MHz window, so a pump current that is the same over vctrl can meet both ends only if it is set to within a few percent for that crossing alone. The design as built gives 5.70 MHz there (model bench, CI run at 4370b41).
