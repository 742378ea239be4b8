# PFD: up and upb were 12 ps apart

The first output stage took upb from one inverter after the state gate and up from a second inverter after upb. In the pfd_reset testbench (schematic) up rose 11.7 ps after upb fell at typical and 17.6 ps after it at slow. At the end of each pulse this turns the pump switch off before its steering partner turns on, so the current source is left without a path for that time.

Each output now has its own path of equal depth. up goes through two inverters, and upb goes through an always-on pass gate and one inverter, the pass gate standing in for the first inverter. The first inverter was widened from 1 to 2 fins to match the pass gate path. The same testbench now gives a skew within 1.3 ps at both edges of both pairs at all five corners, for 8 more transistors in the block.
