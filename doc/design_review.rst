Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through it at the worst corner and reported only faults they could show (R1 to R13). A second reading of the plan and the specification added cases S1 to S6, and one more reading of the changed plan added R14 to R19. A reading of the built design, with logic simulations of mode changes that the logic bench did not try, added R20 to R25. "Held" means that the case applies to the plan as first written. S1 and S2 were shown on the first cut by the drift and tuning benches; S3 to S6 were worked through the plan without simulation, and each now has the bench case named beside it.

The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. Items not met stand in ``signoff/pending``.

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
     - Logic bench case band_gap (target two counts below the band above it); model bench row lock_time at the three corners.
   * - R2
     - The band set misses 4.00 or 4.75 GHz at the corners, since frequency follows the resistor spread as well as the transistors.
     - Serious
     - Constant-gm cell bias and a band set with about 30 % bands. The tuning bench covers 4.00 to 4.75 GHz at every corner with over 85 % overlap, and at slow with resistors and capacitors 15 % low.
     - Tuning bench rows range_low, range_high and band_overlap at typical, slow and fast.
   * - R3
     - Slow corner, vctrl = 0.55 V: UP at half of DN with a 52 ps reset pulse gives a 52 ps static phase error.
     - Serious
     - Replica (dual-compensated) loop in the pump, stacked mirrors, reset pulse under 50 ps at slow.
     - Pump bench rows static_phase_error, pump_ratio and reset_pulse, 8 mismatch seeds. The mirrors' ratio sigma is above the 3 % budget (listed), while the row holds.
   * - R4
     - During band search the PFD and pump pull vctrl away from its preset, so every count is wrong.
     - Serious
     - pfd_en holds the PFD in reset with up and dn low; the logic releases it with preset on one reference edge.
     - Pump bench row pfd_hold (vctrl moved by a held PFD over a search window); logic bench assertions on preset and pfd_en.
   * - R5
     - Icp scaled with Kvco per code makes the bandwidth fall as 1/N and move with the band set at the corners.
     - Serious
     - The pump current follows the band code as the inverse of Kvco/f of that code at typical; loop values recomputed.
     - Model bench rows bandwidth and phase_margin at the three corners.
   * - R6
     - A stopped reference leaves locked set and the error register clear while vctrl falls to ground.
     - Serious
     - Toggle handshake from pclk and from pre_clk into the reference domain.
     - Logic bench cases stop_own_pclk and stop_with_pclk.
   * - R7
     - A successive approximation on a comparator truncates, leaving up to a whole trim step.
     - Serious
     - Half-step threshold from the detector's averaging resistors; the random offset is stored in an auto-zero phase before one search (the input swap was dropped, see S5 and R14).
     - Buffer bench row duty_cycle at the three corners, 8 seeds.
   * - R8
     - The buffer and pump benches as first planned needed over 100 CPU-minutes a corner.
     - Serious
     - Buffer bench steps the trim in one run a seed, pump bench starts in lock.
     - CPU time of each bench and corner, printed in the CI log and kept in the datasheet's run table.
   * - R9
     - Lost lock then a relock timeout OR to a wrong error code.
     - Minor
     - One write-1-to-clear bit per error and a first-error code.
     - Logic bench case two_errors.
   * - R10
     - An end trim code cannot tell a good end from a trim out of range.
     - Minor
     - One more decision at the final code.
     - Logic bench cases duty_above_range and duty_below_range.
   * - R11
     - The starting loop values gave 12.1 MHz and 60.6 degrees.
     - Minor
     - Values recomputed with the oscillator's measured gain.
     - Model bench rows bandwidth and phase_margin.
   * - R12
     - The VCO noise target was misstated.
     - Minor
     - Target -80 dBc/Hz at 1 MHz.
     - Noise bench row jitter: not built yet (listed).
   * - R13
     - The lock detector accepted 0.78 % error and a slipping loop.
     - Minor
     - Running sum of the count error, lost at 4.
     - Logic bench cases frequency_error and lost_lock.
   * - R14
     - Slow, 1.3 % a trim step, no offset: averaging two truncating searches still ends a whole step low.
     - Serious
     - Auto-zero of the detector's offset, half-step threshold, one search.
     - Buffer bench row duty_cycle at the three corners, 8 seeds.
   * - R15
     - An 18 % band gives Icp below 30 uA, and the floor rule as first written moved R and C the wrong way.
     - Serious
     - Where Icp falls below 30 uA, R halves and C1 and C2 double (12.5 kOhm, 5.48 pF, 0.196 pF); the filter's own C2 is reduced by the varactors' load on vctrl.
     - Model bench rows bandwidth and phase_margin.
   * - R16
     - Hold lets the lock point drift to where Kvco leaves the gain window.
     - Serious
     - Icp from the band's geometric-mean slope, slope ratio at most 1.4, bandwidth and margin reported at 0.15 and 0.55 V for each picked band.
     - Tuning bench row slope_ratio; model bench rows bandwidth_ends_low, bandwidth_ends_high and phase_margin_ends. The slope ratio exceeds 1.4 at the slow and cold crossing (listed as out of reach).
   * - R17
     - A drift bench on two bands and one diagonal cannot show Hold.
     - Serious
     - Every band that a target can pick, at all four temperature and supply extremes, with margins for a target anywhere within half a step.
     - Drift bench row hold_margin at the three corners.
   * - R18
     - A pclk derived from the reference stops with it, so the pclk watch never times out.
     - Serious
     - The same handshake from the pre_clk domain, which closes the clock gate directly.
     - Logic bench case stop_with_pclk.
   * - R19
     - The buffer bench did not fit its CPU budget.
     - Minor
     - All 16 codes for one seed, the codes near the crossing for the other seven.
     - CPU time of the buffer bench in the CI log. The bench takes 210 to 264 CPU-seconds a corner (buffer bench runs of 2026-12-22, schematic).
   * - R20
     - Typical, N = 17 locked, clock gate override written, reference stopped for 1 us and restarted: the loop searches again and locks, yet 5 us later clk_en is still 0 and STATUS.clk_en reads 1. Clearing the override does not help.
     - Serious
     - Each watcher holds the gate until it is answered by a toggle sent after the stop, and STATUS.clk_en reads the enable at the gate's pin through two pclk flip-flops.
     - Logic bench case override_stop (it also clears the override in lock and during a search).
   * - R21
     - N = 16, SEARCH written from a 64- to a 32-cycle window while trial band 6 counts: the search compares a 64-cycle count with a 32-cycle target, ends on band 7 with below_range and stays in FAIL with auto_relock set.
     - Serious
     - Window, tolerance and both overrides are taken when a search starts, and a write takes effect at the next search. Only a new N or enable restarts a search.
     - Logic bench cases write_search_trial, write_search_verify, write_band_trial, write_band_verify, write_trim_trial and write_trim_verify.
   * - R22
     - N = 18, the reference stops three cycles before the verify count of band 11 ends: ERROR holds above_range beside reference_stopped.
     - Moderate
     - A window that a stop touched is thrown away and the band counted again, as is a window in which one reference cycle brings more than 3 pre_clk edges over the cycle before (a stop too short for the watch).
     - Logic bench cases stop_in_verify, stop_verify_end, glitch_in_verify and short_stop_in_verify.
   * - R23
     - The converter's duty at code 15 is 50.0 %: the search ends on 15 with duty_hi low, and the extra decision cannot tell 50.0 % from 48 %, so trim_range is raised.
     - Minor
     - No logic change. The register map and the datasheet say that trim_range at code 15 means that the duty may lie up to one trim step below 50 %, and the gate still opens.
     - Logic bench case duty_code15_at_50.
   * - R24
     - The search waited 5 reference cycles after a band change, but the count reaches the reference domain two flip-flops late, so each window opened 6.7 to 8.2 ns after the change, while the oscillator needs up to 11.9 ns (fast, step from code 8 to 0) to come within 1/1024 of its final frequency.
     - Moderate
     - The wait is counted from the band change at the oscillator to the opening of the window, synchroniser included (WINDOW_OPEN_CYCLES), and set from the band step bench's worst settling at the three corners with half of it again as margin: 5 cycles, 20 ns. The logic's VCO model settles as the typical band step.
     - Band step bench row settle_margin at the three corners; logic bench check window_open in every case and case settle_tie.
   * - R25
     - The clock gate, started with its stored state open and clk_en low, held clk_out high while the clock stood still, and its dynamic nodes had no DC path, so benches needed initial conditions on it and lost their operating point with other seeds.
     - Serious
     - A timer clears both flip-flops and the latch once clk_en has stayed low for about 3.5 ns, and two more clear the second flip-flop and the latch once the clock has stood high or low for about 1.4 ns, so every storage node has a static state. No bench sets an initial condition on the gate.
     - Gate bench rows gate_closed_pulses (every stored state with clk_en low, and a clock stopped with the gate open, counted from time zero), runt_pulses, gate_missing_pulses and gate_early_pulses.
   * - S1
     - The band is searched once at -40 C; the die then heats to 125 C and drifts by more than the band has left on one side, so vctrl leaves its range and the core loses its clock.
     - Serious
     - Held: the first cut drifted by up to 17 % at a fixed code. Constant-gm cell bias and bands that span a step plus twice the fixed-code drift.
     - Drift bench row hold_margin at the three corners (over -40 to 125 C and 0.665 to 0.735 V).
   * - S2
     - Slow corner with N = 19 (or fast with N = 16): the end band reaches the target only at the end of its control range, so the search at vmid reports out of range though the range rows pass.
     - Serious
     - Held for the first cut at slow. The new band set places codes 0 and 15 at vmid beyond 4.00 and 4.75 GHz at every corner.
     - Tuning bench rows search_bottom and search_top; the model bench's search for N = 16 and 19 at each corner.
   * - S3
     - Typical, a write of N = 19 restarts the search and trial code 12 runs at about 5.4 GHz for 68 reference cycles with clk_out following the VCO.
     - Serious
     - Held. A glitch-free clock gate after the detector tap, closed before a search and opened once the loop is locked and trimmed.
     - Gate bench rows runt_pulses, gate_closed_pulses and gate_missing_pulses; logic bench assertion that clk_en is low while the band is searched.
   * - S4
     - pclk = 125 MHz from the same source samples the 125 MHz heartbeat at one phase, so a running reference reads as stopped.
     - Serious
     - Held. Toggle handshake from pclk into the reference domain and back, with a timeout of 16 pclk cycles.
     - Logic bench case pclk_from_reference.
   * - S5
     - Slow, step 1.3 %, random offset 1 %: swapped and unswapped decisions disagree between 48.35 and 51.65 %, and the search can end at 47.05 or 52.15 %.
     - Serious
     - Held. Averaging two swapped searches still truncates (R14), so the swap was replaced by auto-zero with the half-step threshold kept.
     - Buffer bench row duty_cycle, 8 seeds.
   * - S6
     - Fast, +25 % shift, N = 16: every trial is rejected and code 0 has no stored count, so code 1 (5 % high) fails the verify.
     - Serious
     - Held. Code 0 is counted when every trial is rejected.
     - Logic bench case search_code_zero.

Cases from the noise bench and the crossing runs
------------------------------------------------

These cases were found by the benches, not by a separate review, and each changed the design or a bench. No separate review of the changed design was run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Typical, 4.5 GHz: the follower sink's 1:26 mirror carries the reference's and its own diode's noise near the carrier into x, and the oscillator alone gives 6.7 ps of jitter through the loop.
     - Serious
     - A 10 kOhm and 2 pF filter between each mirror diode of the cell and the gates it drives; the fixed tank capacitor grows from 200 to 340 fins to bring the bands back, and the pump reference from 27 to 24 fins to keep the bandwidth.
     - Noise bench row jitter; tuning rows search_bottom and search_top; model rows bandwidth and bandwidth_ends_low and high.
   * - N2
     - Slow transistors, passives at 0.85, seed 79: the bias core pair's offset raises ivco_ref by 2.7 sigma, the tail legs leave saturation and the oscillator stops.
     - Serious
     - The constant-gm core pair and its feeds at four times their fins, which halves the core's offset.
     - Row duty_cycle_slow_fast_passives.
   * - N3
     - Fast transistors at 125 C and 0.665 V: band 0 at vmid ran 0.5 % too fast for the band search's reach after the mirror filters.
     - Moderate
     - The fixed tank capacitor at 340 fins rather than 280.
     - Row search_bottom_fast_hot_low_supply.
   * - N4
     - Fast transistors at 125 C and 0.665 V: the duty detector's averages settle 6.5 ns after auto-zero, and the bench's confirming run read them at 5 ns.
     - Moderate (bench)
     - The confirming run reads 9 ns after auto-zero.
     - Row confirm_errors.
   * - N5
     - Every corner: the pump's UP/DN ratio has a mismatch sigma of 7.2 to 10.2 % over 8 seeds with slvt mirror stacks of 2 x 32 fins and no source resistors, against the 3 % that the pump budget gives the mirrors.
     - Moderate
     - lvt stacks over source resistors, DN sink 2 x 128 and UP source 2 x 256 fins with matching replicas, the diode at 2 x 240 fins for the same pump current, and 45 mV across the UP resistors. The sigma is 2.67 to 2.86 % at the three corners.
     - Pump bench (mirror_sigma_pct, printed) and rows pump_ratio and static_phase_error.
   * - N6
     - Every corner, from off: with det_en and det_zero raised together, the duty detector's stored offset takes 115 to 153 ns to settle (286 ns at slow and -40 C) against the logic's 64 ns auto-zero phase, and the model bench's start-ups, with that offset, end one trim code low.
     - Moderate
     - An auto-zero phase of 80 reference cycles (320 ns) in the duty trim; the gate opens 256 ns later, at 2.38 us.
     - Model bench start-ups with the detector's zero time measured at the corner (both start-ups pass at every corner).
   * - N7
     - Slow at -40 C, and fast with the passives at 1.15: the buffer bench loses its operating point with one seed, because with det_zero high the comparator's inputs are shorted and its second stage sits at its trip point.
     - Moderate
     - The detector holds its comparator's second stage high while det_zero is high, and every path run starts in that phase.
     - Buffer bench at both crossings (datasheet, Crossings).
   * - N8
     - Typical, mismatch seeds 101 to 137: the buffer bench's confirming run, with the detector in the loop, disagreed with the trim's reading for seed 137 (confirm_errors = 1). The converter's ramp-bias node settles with a 5 ns time constant after the operating point and moves the duty by up to 0.8 %, and the confirm and the code sweeps read during that settling.
     - Moderate (bench)
     - Every path run holds that node's resistor at a tenth of its value for the first 3 ns and reads from 6 ns, and the confirm decides 9 ns after its zero phase ends. The logic waits 128 ns for each decision, so the circuit is unchanged.
     - Row confirm_errors; both seed sets give 0 at typical (doc/notes/duty_detector-confirm-reading.md).
   * - N9
     - Every corner: the linear loop model that gives bandwidth and phase margin trailed the transistors by about 20 % of a 200 ps step over the first cycles (87 against 60 ps at the third edge at typical), because it spread the pump's charge over the period and delayed it by half a period, while the proportional charge acts within the cycle of the error.
     - Moderate
     - A loop model sampled at the reference edges, L(z), with the charge into C2 draining through R within the cycle. Bandwidth, phase margin and the noise transfers come from it.
     - Row linear_model_agreement (at most 10 %) at the three corners.
   * - N10
     - Typical, N = 16: a reference held for 12 ns in the verify count, too short for the stop watch, raised above_range.
     - Moderate
     - A window is also thrown away when one reference cycle brings more than 3 pre_clk edges over the cycle before.
     - Logic bench cases glitch_in_verify and short_stop_in_verify.
   * - N11
     - Every corner: near lock, PFD and pump gave 1.4 to 1.6 times the DC pump current per ps; bandwidth at lock 18 to 20 MHz.
     - High
     - PFD states restored; a fixed delay line ends both outputs.
     - Row bandwidth; small-step rows.
   * - N12
     - Slow and fast: a relock after a stopped reference counted while preset still brought vctrl from ground; above_range, fail.
     - High
     - 10 kOhm vmid divider into both filter nodes; search waits 416 ns.
     - Row preset_margin; logic bench window_vctrl.
