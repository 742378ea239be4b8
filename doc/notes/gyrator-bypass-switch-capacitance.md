# Gyrator cell: least significant band bit lowered the frequency

A scan of all 16 band codes showed every odd step (band bit 0) lowering the frequency by 1 to 1.5 %, while bit 0 was meant to raise it by about 2 %.

The bypass switch of the smallest resistor segment sat between the nodes next to node1. When on, its channel couples those nodes to its gate, which adds about half a femtofarad to a node that sets the frequency as strongly as node1. That outweighed the 2.5 kOhm it removed.

The segments are now ordered with the most significant one next to node1 and the least significant next to the coupling capacitor, where the follower's gate capacitance makes the switch's own small. The segment values were then set by scanning the 16 codes, so that each step lies between 1.2 and 5.5 % at typical.
