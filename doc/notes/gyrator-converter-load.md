# Gyrator cell: top bands stopped under the converter load

The cell was first sized with 2 fF on each output. With both CML-to-CMOS converters attached, band 7 at 0.55 V decayed from 66 mV to nothing within 10 ns, and the clock lost edges.

Each output carries two converter inputs through their coupling capacitors and 1 fF of wire, about twice the load the cell was sized for, and the negative conductance at the top bands had little margin.

The cell currents, the follower and the tank capacitor were scaled up (the reference current is now 53 uA) and the cell was sized again with both converters in place. The loaded differential swing is now 100 mV or more at typical.
