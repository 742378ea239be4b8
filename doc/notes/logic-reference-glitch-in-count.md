# Control logic: a 20 ns reference stop inside a count raised a range error

A reference stop of 20 ns, three cycles before the end of the verify count at N = 18, raised above_range and left the sequencer failed, so lock never came. The stop is shorter than the prescaler-domain watch's timeout of 32 prescaler cycles (28 ns at the 1.13 GHz of band 11), so no stop was flagged, and the window held about 23 more prescaler edges than its 288.

The band search now also marks a window in which one reference cycle brings more than 16 new prescaler edges, as described in the note on a stop in the count window, and counts the band again. The glitch_in_verify case failed four checks on the RTL of 52c1daf and passes at de4bdda (`python3 tb/run_logic.py`, model, typical typed-in parameters). A glitch of the same length in lock makes the loop lose lock and search again, which the glitch_in_lock case checks.
