# Model bench: pump sweep stopped short of the supply

After the pump current was lowered to 32 uA at code 0, the model bench stopped at slow and at fast (2026-12-22, schematic) with "the sweep does not show the pump current falling to half toward the rail".

The bench sweeps vctrl from ground in 25 mV steps, which ends 15 mV below the 0.665 V supply at slow and 10 mV below 0.735 V at fast. At the lower current the UP source stays in saturation closer to the rail. At slow it still gave 15.5 uA of its 28.9 uA at 0.65 V, so no point of the sweep showed the fall to half.

The headroom measurement now adds the rail itself as a point of zero current, where the source has no voltage left. The slow run then gives a pump headroom of 86 mV and the fast run 68 mV.
