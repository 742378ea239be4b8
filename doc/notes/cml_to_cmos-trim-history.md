# Trim readings that depend on the codes before

With 3 ns a code, a run of seed 11 that stepped the trim up from code 8 to 15 and then down from 7 to 0 read every code from 7 down to 0 between 0.19% and 0.41% higher than a run that stepped up from 0 to 15 (buffer bench, typical, schematic, 2026-12-22). Codes 8 to 15 agreed within 0.04%. A run that started at code 0 and moved to code 7 after 40 ps read code 7 0.28% lower than a run whose operating point was taken at code 7.

A single step settles quickly. A scratch run of seed 23 held code 7 from its operating point and stepped to code 8 at 4 ns, and code 8 then read 49.08% 2 ns after the step and 49.04% 12 ns after it. What carries the longer memory was not traced. The detector's averaging filters load the converter's outputs and follow the duty over about 12 ns (see the note on detector averages settling from the operating point), so they are the first suspect.

The bench keeps the steps small and in one direction. The first seed steps up from code 0 as before. Every other seed starts at code 8 from its own operating point and moves one code at a time towards its crossing, except where the crossing lies further away (seed 67 went from code 8 to 11). The logic's own search waits 32 reference cycles for each decision, so it sees the settled duty.
