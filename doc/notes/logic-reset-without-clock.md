# Logic bench: pre_clk domain stayed unknown after reset

In the first bench run the band code went to X after the first search count, and the prescaler edge count read x.

The bench held rst_n low from time zero, so no falling edge ever reached the asynchronous resets. The reference and APB domains still reset, because their clocks ran and the reset branch was taken on a clock edge. pre_clk does not run while the oscillator is off, so the pre_clk domain never left its unknown power-up state, and the count that it sends to the reference domain was unknown once the oscillator started.

The bench and the reset test now start with rst_n high and pull it low after 1 ns. In silicon the flops see the low level, so nothing changed in the logic. The reset test keeps pre_clk low through the reset and counts every unknown output bit, so a domain that depends on its clock to reset shows up there.
