# Detector leakage with det_en low

With every transistor in slvt, the detector still drew 22 nA at typical with det_en low, and 215 nA at the slow corner and 415 nA fast and hot at 0.665 V (benches/duty_detector.sp, current_off_na).

Every current path was already opened, so this was off-state leakage. slvt leaks about two decades more than rvt, and the enable switches, the pull-up that parks the second stage and the output logic hold the full supply across an off device.

The offset-divider switch, both enable switches, the park pull-up, the swap inverter and the output logic are now rvt. The swap pass gates stay slvt, because they must pass 0.35 V with only the supply on their gates. Off current is now 9 nA to 19 nA over the five corners, the highest fast and hot at 0.665 V.
