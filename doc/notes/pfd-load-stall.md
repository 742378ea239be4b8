# PFD testbench: fast-corner run stalled on the switch loads

The first pfd_reset testbench loaded each output with an 8-fin device whose source and drain were both tied to a 0.35 V source. At typical and slow it ran in about 20 s, but at fast (ff, 0.735 V, -40 C) it reached only 0.5 ns of an 11 ns run in 15 minutes. The time step was about 0.01 ps while no node moved.

With the load devices removed the same run was quick, so the step control was stuck on the load devices at zero drain-source voltage. No cause inside the model was found.

Each load device now has 0.1 V across it, with the PMOS loads from vdd - 0.1 V to 0.35 V and the NMOS loads from 0.1 V to 0.35 V, as in the pump. The fast-corner run of the testbench now takes about 20 s.
