# Loop filter: preset switch leaked at fast and hot

The first preset switch was a transmission gate of 8-fin slvt devices at l = 20 nm. In loop_filter_preset at fast and hot with low supply (ff, 0.665 V, 125 C, schematic) vctrl moved by 2.9 mV over 1 us at 0.55 V and by 3.9 mV at 0.15 V, against the 1 mV aim.

An operating point with vctrl forced showed 12 nA through the PMOS at 0.55 V and 2.5 nA through the NMOS at 0.15 V. The off PMOS has only 0.1 V of reverse gate drive at 0.55 V, and slvt devices leak heavily at 125 C.

The switch now uses 8-fin lvt devices at l = 40 nm. The drift is 0.38 mV at 0.55 V and 0.08 mV at 0.15 V over 1 us at that corner. The on resistance does not limit the preset, because vctrl settles through the filter's own 25 kohm and C1.
