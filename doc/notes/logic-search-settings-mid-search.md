# Control logic: a SEARCH write during a search ended on the wrong band

At N = 16 the search window was written from 64 to 32 while trial band 6 was counting. The search compared a 64-cycle count with a 32-cycle target, ended on band 7 instead of 8 and missed the 3 µs lock time. Written during the verify count, the shorter window let the count run past its end until the timer wrapped. A band override written during a search restarted it on the override, and a trim override written during a search replaced the trim that the search was about to run.

The band search and the sequencer read the window, the tolerance and the overrides from the settings register at every cycle, and a change of the band override or its value restarted the search.

The band search now takes the target, tolerance and window when it starts, and the sequencer takes the band and trim overrides in the first cycle of a search. A write takes effect at the next search. Only a new N or enable starts a search, so a new band override waits for a relock, a new N or enable.

The six write_* cases of the logic bench (SEARCH, the band override and the trim override, each written during trial band 6 and during the verify count) failed 2 to 7 of their own checks each on the RTL of 52c1daf and pass at de4bdda (`python3 tb/run_logic.py`, model, typical typed-in parameters).
