# slope_ratio_slow_cold, attempt 3

Change: 150 fins on the slvt varactor of the group on x, 20 on the sram one, 50 on the rvt one.

Result (tuning bench, slow corner at -40 C and fast corner, schematic): worst slope ratio 1.34 at slow and cold against 1.4, and 1.60 at the fast corner, against 1.37 for the design of that time. The change was not kept, because it trades the cold crossing against the fast corner's slope_ratio row.

The design as built gives 1.91 at slow and -40 C (tuning bench, 2026-12-22, schematic). The cause is given in the note "VCO: tuning slope varied by up to 2.5 within a band".
