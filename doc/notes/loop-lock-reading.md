# Loop: lock read on the tail of the start-up error

With the loop at about 12 MHz, the loop bench closed the loop 120 ns before the phase step and read lock over the run's last 20 reference cycles. Its runs at the three corners (2026-12-22, schematic) gave 16 to 25 ps. The phase error of the typical run was still -24 ps at 70 ns and -6 ps at 134 ns, and the last 20 cycles of the run lay in the step response.

The filter zero (12.5 kOhm with 5.48 pF, 68 ns) leaves a slow tail of the 200 ps start-up error, and the window caught it twice.

The bench now closes the loop 200 ns before the step and reads lock over the 20 cycles ahead of the step. The same corners then gave 1.5, 2.5 and 3.9 ps at typical, slow and fast, for 290 to 450 more CPU-seconds a corner.
