# Charge pump: lock pulses pumped net UP charge when upb led up

In the first cp_buffer_track testbench, up came from an inverter after upb, as in a simple driver chain. With equal 40 ps UP and DN pulses the pump delivered a net UP charge of 0.58 fC a cycle at vctrl 0.15 V, 0.12 fC at 0.35 V and 0.41 fC at 0.55 V (typical, schematic), which is 2 to 9 ps of pump current.

At the start of a pulse the early edge of upb cut the UP dummy path before up opened the vctrl path, so up_source rose and pushed the UP current through the vctrl PMOS early. The DN side has no such path at low vctrl, so its pulse started late. UP and DN pulses of 40 and 80 ps gave an extra width of 17 ps for UP and 7 ps for DN at 0.15 V.

Each of the four switch signals in the testbenches now comes from its own two-inverter chain, and with aligned complements the net charge is below 0.03 fC a cycle at all three levels. The pump needs up and upb, and dn and dnb, aligned to within a few picoseconds, which the PFD's equal-depth output paths provide.
