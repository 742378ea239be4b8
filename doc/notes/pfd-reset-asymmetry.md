# PFD: reset pulse depended on which input came last

The first PFD cleared its states with one four-input NOR of the four edge and latch nodes, as in the classic nine-gate detector, followed by two inverters of delay. In a schematic run of the pfd_reset testbench at typical, the dn pulse was 32.5 ps wide when fb_clk arrived 100 ps late, but the up pulse was only 25.3 ps wide when ref_in arrived 100 ps late.

The four PMOS devices of that NOR sit in one stack. The up edge node drove the device next to the output and the dn edge node drove a device deeper in the stack, so the reset rose sooner when the reference edge came last. The two sides therefore had different minimum pulses, which shows up as a phase offset at the pump.

The reset is now the AND of the two state outputs, made by a NAND of up_state and dn_state followed by a NAND with pfd_en, which also holds the reset while pfd_en is low. The same testbench gives 29.2 ps and 26.3 ps for the two late cases at typical (schematic). About 1.8 ps of the remaining difference comes from the stack order in the NAND, where dn_state drives the lower device, and about 1 ps from the testbench loads (PMOS switches on up and upb, NMOS switches on dn and dnb). In phase the two widths differ by 1.3 ps, and by 0.1 ps when all four outputs carry the same load.
