# Logic bench: loss of lock was never provoked

The first loss-of-lock case moved the oscillator up by one band step (4 %) in lock, and the second by 12 %. Neither lost lock. The loop pulled vctrl down, by 0.25 V in the second case, within a few hundred nanoseconds, and no window count reached either loss limit.

That is the intended behaviour: the lock detector should not trip on a disturbance that the loop follows. The case now moves the oscillator by 20 %, past the band's reach at the bottom of the control range. vctrl then runs to the rail, the first window is off by 4 counts, lock is lost, and the search picks a band four codes lower.
