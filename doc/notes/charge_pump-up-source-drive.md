# Charge pump: UP source with 40 nm stacks could not reach 78 uA at slow

The UP source was first a stack of two 25-fin pmos_slvt devices at l = 40 nm. At slow and vctrl = 0.55 V, with a 24-fin PMOS switch in series, an operating-point sweep of its gate (schematic) gave at most 71 uA with the gate at 0 V, short of the 78 uA of band code 15.

The source and its switch have only about 115 mV there, so the stack runs in deep triode and its current is set by its length. The replica loop can hold UP in triode, but it cannot drive pgate below ground.

The UP source and its replica are now stacks of two 32-fin devices at l = 20 nm, with a 32-fin switch PMOS. In pump_match at slow with band code 15 the pump gives 81.6 uA at 0.55 V with pgate at 0.23 V. The stack keeps the averaging of two devices for matching, and the UP source and its replica together add about 3.5% to the UP/DN ratio sigma at typical.
