# PFD: switch signals do not reach the rails in the shortest pulse

With the PFD driving the pump's own pins (the pump bench, schematic, 2026-12-22), the pulse that carries only the reset time is too short for the outputs to settle. Over 8 seeds and the three lock points, the smallest swing was 62% of the supply at slow, 71% at typical and 78% at fast. In one seed at slow and vctrl 0.35 V, up rose to 0.60 V and upb fell only to 0.23 V, while dn and dnb swung about 80%.

The state nodes up_state and dn_state peak at 72 to 78% of the supply at slow, because the reset loop clears them before their three-high PMOS stacks finish the rise. The up path has two inverters and restores most of the swing. The upb path has a pass gate and one inverter, which restores less.

Two changes were tried at slow, vctrl 0.35 V, one seed. Output drivers of 6 fins, stage inverters of 3 fins and pass gates of 2 fins raised the smallest swing to 86%, lengthened the reset pulse by 2 ps and left the static phase error where it was (5.5 ps). Cross-coupled 1-fin inverters between up and upb, and between dn and dnb, fought the drivers and cut the swing to 62%.

The PFD was kept as it is. The pump steers its current with up against upb and dn against dnb, so the 0.36 V left between the pair at slow still switches it. The pump bench includes the partial swing in its static phase error and reference spur, and it prints the smallest swing as switch_swing_pct.
