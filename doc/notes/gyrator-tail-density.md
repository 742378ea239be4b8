# Gyrator cell: tail legs in triode at the slow corner

With lvt tail devices at 7.5 uA a fin, an operating point at the slow corner (schematic) put the shared tail at 0.13 V in band 15, where the tail's drain conductance was 0.75 of its gm and the band 3 leg delivered 34 uA of its 82 uA. At 125 C the constant-gm bias raises the current by a third, and the follower at 6 uA a fin needs 0.3 V, so little was left for the tail.

The tail mirror, base tail and band legs are now slvt at 0.5 uA a fin, which stay in saturation from about 0.1 V. Each band leg also feeds its own shared tail node and its own common-source finger, sized to the leg's current. A band bit thus adds fins with its current, and the common-source devices run at the bias core's density in every band, which the constant-gm bias needs.
