# Control logic: the search counted before the oscillator had settled

The band search waited 5 reference cycles after a band change, but the count reaches the reference domain through a two-flop synchroniser, so each window opened about 8 ns after the band changed at the oscillator. The oscillator's frequency settles with a time constant of about 25 ns, so a window opened that early counts about 0.1 edge too many (0.5 % start, N = 18), and a band near a tie can be chosen one code off.

The logic bench now times each search window from the band change at the VCO model to the first prescaler edge that the window counts. On the RTL of 52c1daf the earliest window of every lock case opened 6.7 to 8.2 ns after its change. The VCO model now settles as f(t) = f_final (1 + d exp(-t / tau)) after a band change, with vco_settle_ns and vco_settle_pct in the parameter set (25 ns and 0.5 % typed in). In the settle_tie case (bands 10 and 11 at 280 and 295 counts of the 288 target) the old wait chose band 10 at 4 of 20 oscillator start phases and never without the settling; the case takes one of those phases.

The wait is now counted from the band change at the oscillator to the opening of the window, the synchroniser and the band's own register included, and set by WINDOW_OPEN_CYCLES in the band search (24 cycles, 96 ns, until the band step bench gives the oscillator's settling time). A window on a band that did not change follows the previous one at once. The earliest window of each case now opens 96.0 to 96.6 ns after its change (80.2 ns with the 3.33 ns reference of reference_high, still 24 of its cycles), and settle_tie chooses band 11 at all 20 phases.

The wait lengthens the search by 22 cycles a band change. Lock is declared 2.13 to 2.37 µs after the reset release at N = 16 to 19, and 2.73 µs in the longest search, which ends on code 1 after counting code 0 (logic bench at de4bdda, model, typical typed-in parameters). That case misses 3 µs from WINDOW_OPEN_CYCLES = 37 on, so an oscillator that takes more than 96 ns to settle within 1/1024 with half of it again as margin cannot meet the lock time with this search.

## Settling on transistors

The band step bench then measured the oscillator itself (doc/notes/oscillator-band-step-settling.md). The frequency comes within 1/1024 of its final value 6.3, 6.2 and 11.9 ns after the step from code 8 to 0 at typical, slow and fast, mostly with a time constant of 1 to 3 ns and a small tail at fast, not the 25 ns that the swing's slow recovery in a free run suggested (band step bench, transistors). With half of the worst time again as margin the window must open 17.8 ns after a change, so WINDOW_OPEN_CYCLES is 5 (20 ns), and the search waits 8 cycles of its own. The old wait opened windows 6.7 to 8.2 ns after a change, before the 11.9 ns that fast needs, so the fault was real at fast although far smaller than the 25 ns figure made it.

The VCO model of the logic bench now settles as the typical fit to the step from 8 to 0 (1.15 ns, starting 5.02 % low). Every case passes with the new wait, settle_tie chooses band 11, and lock is declared 1.95 to 1.99 µs after the reset release at N = 16 to 19 (`python3 tb/run_logic.py` at 07e82c5, model, typical typed-in parameters).
