# bandwidth_ends_low_slow_cold, attempt 3

Change: the varactor mix that met slope_ratio at slow and -40 C in attempt 3 of slope_ratio_slow_cold, on the present design: 150 fins on the slvt varactor of the group on x, 20 on the sram one and 50 on the rvt one. The pump was left as built.

Result (model bench, `signoff sim ... model` at slow with -40 C and at fast, 2026-12-22, model fitted to the schematic): at slow and -40 C the gain within the picked bands now falls by 1.3 to 1.5 from vctrl = 0.15 V to 0.55 V instead of 2.0, but the mix also lowers the gain at the lock points, and the bands picked move up by one. The smallest bandwidth at the ends is 7.85 MHz against 8 (band 12 at N = 18, vctrl = 0.55 V), and the lock points give 8.7 to 11.1 MHz. At the fast corner the gain now rises towards the top of the range, to 4.13 GHz/V, and the largest bandwidth at the ends is 16.40 MHz against 16. The change was not kept, because it misses both ends of the window.

The three attempts each brought slow and -40 C to 7.85 to 7.87 MHz, and each broke the fast corner's upper limit or missed by more. What the crossing needs is a pump current set from the oscillator's measured gain, which the architecture does not have. The design as built gives 5.70 MHz there (model bench, CI run at 4370b41).
