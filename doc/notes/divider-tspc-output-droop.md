# Divider: TSPC outputs drooped through mid-rail

With every device lvt and two fins, the first divider run at typical and 4.75 GHz counted correctly, but the prescaler's q2 node crossed mid-rail twice at each clock edge where it should have stayed high (70 crossings in 20 ns where 40 were expected), and q1_bar and q3_bar did the same. The counter outputs a, b_bar and first_bar drooped from 0.70 V to about 0.45 V at the same kind of edge.

The output stage of the nine-transistor TSPC flip-flop pulls down through the clocked NMOS and the NMOS on the precharged node. At the rising edge the precharged node is still high, so both conduct for a few picoseconds until the evaluate stage has discharged it. With equal devices the two stages race and the output loses much of its charge. The droop on q2 reaches the first stage through the feedback inverter while that stage is evaluating, so a slower corner could have miscounted.

The evaluate pair is now nmos_slvt with two fins and the output pull-down nmos_rvt with one fin, so the precharged node falls before the output stage conducts. In scratch runs of the divider deck (schematic, S = 3, 4.75 GHz) the worst droop over the five corners is now 0.18 V on q2 at slow and under 0.1 V on the counter outputs, with no extra crossings, and the divider current fell from 17 to 15 uA at typical.
