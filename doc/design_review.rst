Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through it at the worst corner and reported only faults they could show. The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. A second review of the plan added two cases (S1 and S2); both held when simulated.

"Not yet run" marks a covering test that belongs to a part not built yet; such parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Typical, N = 18: the search drops code 8 (289 counts against 288) and keeps code 7, 3.1 % low, so the verify fails and the loop never closes.
     - Serious
     - The search keeps every trial count and picks the nearer of k and k+1; the verify tolerance is half the largest step plus two counts.
     - Logic bench case with the target in a band gap, and the model's lock_time row: not yet run.
   * - R2
     - The band set misses 4.00 or 4.75 GHz at the corners, since frequency follows the resistor spread as well as the transistors.
     - Serious
     - The tuning bench ran at all three corners while the gyrator cell was sized. The tank capacitance is an inverted MOS capacitor, so it does not follow cscale, and the bands are wide (8 to 25 % of their centre). Typical and fast now cover 4.00 to 4.75 GHz with 51 and 62 % overlap; slow tops out at 4.62 GHz and loses band 7, so R2 is still open at slow (first attempt of three).
     - Tuning bench rows range_low, range_high and band_overlap at typical, slow and fast; slow listed as unmet.
   * - R3
     - Slow corner, vctrl = 0.55 V: UP at half of DN with a 52 ps reset pulse gives a 52 ps static phase error.
     - Serious
     - Replica (dual-compensated) loop in the pump, mirrors sized for 3 % sigma, reset pulse under 50 ps at slow.
     - Pump bench row static_phase_error: not yet run. The pump's DC deck and the PFD reset deck report the current ratio and the reset pulse.
   * - R4
     - During band search the PFD and pump pull vctrl away from its preset, so every count is wrong.
     - Serious
     - pfd_en holds the PFD in reset with up and dn low; the logic releases it with preset on one reference edge.
     - ``benches/pfd_enable.sp`` on transistors. Logic assertion and the model bench's vctrl check: not yet run.
   * - R5
     - Icp scaled with Kvco per code makes the bandwidth fall as 1/N and move with the band set at the corners.
     - Serious
     - The pump current follows the band code as the inverse of Kvco/f of that code at typical; loop values recomputed.
     - Model bench rows bandwidth and phase_margin: not yet run.
   * - R6
     - A stopped reference leaves locked set and the error register clear while vctrl falls to ground.
     - Serious
     - Heartbeat on ref_clk watched from pclk and pre_clk.
     - Logic bench case: not yet run.
   * - R7
     - A successive approximation on a comparator truncates, leaving up to a whole trim step.
     - Serious
     - Half-step offset built into the duty detector with ideal resistors; input swap removes the random offset.
     - Buffer bench row duty_cycle: not yet run. ``benches/duty_detector.sp`` measures the built-in offset.
   * - R8
     - The buffer and pump benches as first planned needed over 100 CPU-minutes a corner.
     - Serious
     - Buffer bench steps the trim in one run a seed, pump bench starts in lock, loop run timed with the two-run form as fallback.
     - CPU time of each bench and corner, printed in the CI log and kept in the datasheet's run table.
   * - R9
     - Lost lock then a relock timeout OR to a wrong error code.
     - Minor
     - One write-1-to-clear bit per error and a first-error code.
     - Logic bench case: not yet run.
   * - R10
     - An end trim code cannot tell a good end from a trim out of range.
     - Minor
     - One more decision at the final code.
     - Logic bench case: not yet run.
   * - R11
     - The starting loop values gave 12.1 MHz and 60.6 degrees.
     - Minor
     - Values recomputed.
     - Model bench: not yet run.
   * - R12
     - The VCO noise target was misstated.
     - Minor
     - Target -80 dBc/Hz at 1 MHz.
     - Noise bench row jitter: not yet run.
   * - R13
     - The lock detector accepted 0.78 % error and a slipping loop.
     - Minor
     - Running sum of the count error, lost at 4.
     - Logic bench case: not yet run.
   * - S1
     - The band is searched once at -40 C; the die then heats to 125 C and drifts by more than the band has left on one side, so vctrl leaves its range and the core loses its clock.
     - Serious
     - Confirmed by the drift bench: at a fixed band the frequency moves by up to 17 %, and some bands stop at 125 C. No fix yet; the oscillator needs a bias that holds gm over temperature, and then bands wide enough for the drift.
     - ``make drift`` (drift bench at each process corner over -40 to 125 C and 0.665 to 0.735 V); still open and listed.
   * - S2
     - Slow corner with N = 19 (or fast with N = 16): the end band reaches the target only at the end of its control range, so the search at vmid reports out of range though the range rows pass.
     - Serious
     - Holds at slow: band 15 at vmid is 6.3 % below 4.75 GHz. Typical and fast reach both ends within half a step. The fix is the same bias change as R2 and S1.
     - Tuning bench figures search_top_pct and search_bottom_pct at each corner; the model's search for N = 16 and 19 at each corner: not yet run.
