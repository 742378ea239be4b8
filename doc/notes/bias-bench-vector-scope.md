# Bias testbench: results vanished after the next analysis

The bias_op testbench computed the supply and the 90% current target from the first operating point, then ran further operating points and transients. Every expression that used those results failed with "RHS invalid", so the supply-sensitivity steps ran with empty PWL values and the supply went to 1 V without an error that stopped the run.

In ngspice a vector made with `let` belongs to the plot that is current at the time. The next `op` or `tran` opens a new plot, and the old vectors are no longer found by name.

Results that later steps need are now copied into string variables with `set name = "$&vector"` right after the analysis, and the mismatch loop creates its vectors after `setplot const`, which every plot can see. Each measure is also preset to -1, so a failed measure is counted in `failures` instead of keeping an old value.
