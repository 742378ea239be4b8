# Gyrator cell: little negative resistance left at 125 C

With the constant-gm bias in place, an AC bench of the cell pair (schematic, both converters as load) gave a start-up growth rate of 3 to 9 per ns at 25 C and below but negative values at 125 C, at the slow corner and fast and hot at 0.665 V. In transient the top bands did not start with the bias cut to 60%.

At 125 C the drain conductance of the common-source devices tripled (0.21 to 0.64 mS in one band) and the load's doubled, while their gm held. node1's gain fell from 19 to 11 at 1 GHz and its phase lag shrank, which is what turns the input resistance negative. Moving node1 down by a level shift on the load gate made it worse, because the load then left saturation.

The common-source fingers now drain through an slvt cascode whose gate sits at 0.78 of the supply, node2's level resistor grew from 100 to 700 kOhm, and the feedback resistor bank was scaled down. In the same bench, with the bias cut to 60%, the growth rate at vmid is now positive in every band at the slow corner and at both hot crossings, and the tuning bench finds no band that fails to start there.
