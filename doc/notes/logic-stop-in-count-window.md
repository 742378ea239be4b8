# Control logic: a reference stop near the end of the verify count raised a range error

At N = 18 the reference stopped three reference cycles before the verify count of band 11 ended. ERROR held above_range beside reference_stopped, although the search ran again and locked on band 11.

The prescaler ran on during the stop, and its edges reached the reference domain two cycles after the restart, inside the last cycles of the window. The count was compared with the tolerance on the cycle that the stop flag of the prescaler-domain watch arrived, so the restart of the search came too late to stop the error.

The band search now throws a window away when a stop reached it. The watch's stop flag during the window marks it, and so does a reference cycle that brings more than 3 prescaler edges beyond the cycle before it, and the same band is counted again from the next cycle. The sequencer still restarts the search on the stop flag. A stop in the last cycle of a count is not in that count, because the synchroniser delays the edges it adds into the next window.

The stop_in_verify case failed with ERROR bits 1000010 on the RTL of 52c1daf and passes at de4bdda, with stop_verify_end (one cycle left) as the boundary (`python3 tb/run_logic.py`, model, typical typed-in parameters).
