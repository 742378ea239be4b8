# Gyrator cell: tail current source out of saturation at the top bands

With the inductor node's common mode set by the load, the tail node fell to 30 to 50 mV at the top band codes and at high vctrl. The tail legs left saturation, the extra band and tuning current never reached the cell, and tuning in the top bands fell to 1 to 3 %.

The stack from the supply held the load, the follower's gate-source voltage, the common-source gate-source voltage and the tail, about 0.62 V at 0.665 V supply.

Two changes fixed it. The load gate now follows the mean of both node1s, so the load always runs in saturation at the tail's current. The feedback path reaches node2 through a 54 fF capacitor, and node2 is held near the supply by a 590 kOhm resistor, so the follower no longer stacks on node1. The tail then sits at 0.15 to 0.2 V at every band.
