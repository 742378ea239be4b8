# VCO: a fixed band moved by 8 to 15% over temperature

With the constant-gm bias, the drift bench (schematic) first gave a hold margin of -1.2% at typical. At a fixed code and vctrl at vmid, the frequency rose by 8 to 10% from -40 to 125 C, and by up to 15% in band 0 of an earlier cut with a smaller base current. The supply moved it by 1 to 3%.

The small-signal frequency holds better than that. In AC runs of the same cell the rise was +5% with the load at l = 80 nm and -1.4% at l = 160 nm, because the frequency depends on node1's conductance through the term (G1 - w^2 C1 Rf C2)^2 of the gyrator's impedance, and the load's conductance grows four and a half times from -40 to 125 C. The rest comes from the swing: the pair runs at about 230 mV peak to peak when cold and 130 mV when hot, and the larger swing compresses the transconductors' mean gm and lowers the frequency. More current flattened the slope. With 30% more tail current and 69% more follower current, band 4 at typical went from +7.8% to +1%, but the follower then took the tails' headroom at 125 C and 0.665 V, where band 12 at typical ran 6% slower than at 0.735 V. With the follower current left as it was, 30% more tail current alone kept most of the gain.

Three changes fixed it. The load is 260 fins at l = 160 nm, the tail reference carries 30% more current (the follower's is unchanged), and most of the tuning now comes from varactors on the tank node x, through coupling capacitors. Those widen each band to about 30% at typical without taking negative resistance from the cell, which varactors on node2 did. In the drift bench of the present cell, the vmid frequency of the picked bands moves by 1.8 to 2.8% over the four extremes at typical, 3.4 to 6.6% at the slow corner and 0.7 to 3.9% at the fast corner, and the hold margin is 9.1, 6.0 and 9.4%.
