# Untrimmed spread dominated by the PMOS bias feeder

Eight fixed-seed mismatch runs (15 mV/sqrt(nfin) on every transistor, typical, 4.75 GHz, 100 mV input) gave an untrimmed duty between 46.7% and 52.6%. A one-device-at-a-time sensitivity run (10 mV on each transistor) put the sigma at 1.9% of duty.

The largest terms were the NMOS mirror that feeds the PMOS diode and the diode itself (8 fins each at 40 uA). Their mismatch moves every pull-up current against every pull-down current, and the ramp turns a current ratio error directly into edge skew (about 0.16% of duty for 1% of current).

Both devices were widened to 24 fins at the same current density (120 uA), the first inverter was doubled and the edge driver widened by half. The sensitivity run now gives a sigma of 1.45%, and the eight seeds give 47.2% to 51.7% on the main copy and 47.1% to 52.1% on the divider copy. The cost is 80 uA more supply current in each copy.
