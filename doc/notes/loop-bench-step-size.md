# Loop: a longer time step shifted the lock point

To shorten the loop bench, its transient ran with a largest step of 6 ps instead of 4 ps, and the loop closed from a 50 ps phase error 152 ns before the step instead of from 200 ps 200 ns before it. The run at typical (signoff sim of 2026-12-22, schematic) read the free-running oscillator 0.17 % below 4.75 GHz, against 0.02 % with 4 ps, because the trapezoidal rule lowers an oscillator's frequency with the square of its step. The loop closed with that frequency error as well as the phase error, and its slow tail was still in the 20 cycles where lock is read. The lock error rose from 3.8 to 8.1 ps, and the spur readings from -55 to -51 and -49 dBc.

The loop deck keeps the 4 ps step of the oscillator bench, so that the model's lock point and the transistor oscillator agree. The shorter settling from 50 ps is kept, because the tail of a 50 ps error after 18 cycles is smaller than that of the 200 ps error after 30.
