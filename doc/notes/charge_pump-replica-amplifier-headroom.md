# Charge pump: single-stage replica amplifier lost its gain at the range ends

The first replica amplifier was an NMOS-input and a PMOS-input five-transistor amplifier with their outputs tied to the UP source gate (pgate). In the pump_match testbench at typical (schematic) the replica node sat 44 mV above vctrl at 0.15 V and 50 mV below it at 0.55 V, and the UP/DN ratio reached 1.07.

At 0.55 V the NMOS pair's tail sits near 0.35 V, so its drains need about 0.45 V, but the UP source needs pgate near 0.25 V at slow to deliver its current in triode. The active pair was left with a few millivolts across it. The same happened to the PMOS pair at 0.15 V, where pgate is high. The idle pair's mirror also pulled the output towards its own balance point.

The PMOS pair is now folded through NMOS diodes into the NMOS pair's load, so both pairs see fixed drain levels near their own rails, and a PMOS common-source stage with a current-source load drives pgate over its whole range. The same testbench gives a replica offset within 0.8 mV and a ratio within 1.004 at all five corners without mismatch. cp_buffer had the same fault (13 mV and 19 mV of offset at the two ends) and got the same structure.
