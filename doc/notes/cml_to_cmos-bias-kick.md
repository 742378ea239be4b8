# Ramp fingers kicking vbn

With the mirror fingers hanging from the ramp node, the first run showed a trim step of 3.5% and a divider copy at 35% duty. vbn rippled by 42 mV at the clock rate, and without a local capacitor the ramp only swung between 0.27 V and 0.70 V, so out never reached half the supply.

The finger drains swing rail to rail, and the gate-drain capacitance of about 50 finger fins coupled each edge straight into vbn and into the PMOS bias node. vbn is a high-impedance diode node shared with the CML tail and the other blocks, so the kick modulated every current on it.

The NMOS fingers now take their gate bias through 100 kOhm and 50 fF from vbn, and the PMOS bias node has 50 fF to vdd. vbn in the bench now moves by less than 2 mV.
