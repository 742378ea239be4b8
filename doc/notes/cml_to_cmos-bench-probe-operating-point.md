# Output path bench: the seed probe lost its operating point

At slow, -40 C and passives 0.85 the buffer bench stopped on the oscillator probe of seed 67: "trouble with node xbias.vref", and its one retry, with the sparse solver, failed the same way (`signoff sim signoff/okegyratorsynth.toml buffer --corner slow --at temp=-40` at 2533a12, which runs that setting for the row duty_cycle_slow_fast_passives, schematic).

## Cause

The probe runs the oscillator bench's deck, which solves its operating point by source stepping alone and leaves gmin stepping to the oscillator bench's own fallback. The buffer bench ran the deck through its own retry, which knows only the sparse solver, so a source stepping that failed had nothing behind it.

## Fix

The probe runs the deck through the oscillator bench's own route (source stepping, then gmin stepping, then the sparse solver). At e662f51 the same setting runs through, with seed 67 found by gmin stepping, and meets every buffer row (duty 50.57 % trimmed, confirm_errors 0).
