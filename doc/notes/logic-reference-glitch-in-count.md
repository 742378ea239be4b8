# Control logic: a short reference stop inside a count raised a range error

A reference stop of 20 ns, three cycles before the end of the verify count at N = 18, raised above_range and left the sequencer failed, so lock never came. The stop is shorter than the prescaler-domain watch's timeout of 32 prescaler cycles (28 ns at the 1.13 GHz of band 11), so no stop was flagged, and the window held about 23 more prescaler edges than its 288.

The first repair marked a window in which one reference cycle brought more than 16 prescaler edges, more than the fastest oscillator gives in 4 ns. Sixty stops at random moments, of random length and with random N, then found a 7 ns stop in the verify count at N = 16 that gave a count of 265 against 256 ± 7 and the same failure. The stretched cycle held 11 edges, below the mark.

A window is now marked when one reference cycle brings more than 3 prescaler edges beyond the cycle before it. At a steady frequency the true count of a cycle takes two neighbouring values and each Gray sample is off by one at most, so two cycles differ by 3 at most. The mark then follows the oscillator's own rate, and a stop that adds 4 to 7 edges is seen at any band. A stop that adds fewer can still move a count by that much, which the tolerance of half a band step plus two counts mostly absorbs.

The glitch_in_verify case (20 ns) failed three of its checks on the RTL of 52c1daf, and short_stop_in_verify (the reference held 12 ns, one period of 12.1 ns) failed three on the first repair at 1cd851a. Both pass with the present rule, as do 195 runs of random stops from 3 ns to 1 µs (`python3 tb/run_logic.py` and its stop_anywhere scenario, model, typical typed-in parameters). A glitch of the same length in lock makes the loop lose lock and search again, which the glitch_in_lock case checks.
