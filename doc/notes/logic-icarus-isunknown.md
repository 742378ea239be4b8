# Pump model: false "up or dn is unknown" errors in Icarus

The pump model reported that up or dn was unknown at every band change, although both were 0.

In Icarus 13, `$isunknown({up, dn})` returned 1 for a concatenation of two known bits, while `$isunknown(up)` on each bit returned 0.

The models now test each bit or whole vector signals, never a concatenation.
