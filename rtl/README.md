# Control logic

The control logic starts the synthesizer, searches the oscillator band, detects lock, trims the output duty cycle and holds the APB registers. It is synthesisable SystemVerilog, one module a file, with `okegyratorsynth_ctrl` at the top. It runs in three clock domains:

| Domain | Clock | What runs there |
|---|---|---|
| Reference | ref_clk, 250 MHz | Sequencer, band search, lock detector, duty trim |
| Prescaler | pre_clk, up to 2 GHz | A 12-bit edge counter with a Gray copy, and a reference watch |
| APB | pclk, up to 200 MHz, asynchronous | Registers and a second reference watch |

rst_n resets every domain asynchronously and is released by two flops in each domain. pre_clk runs only while the oscillator does, so the prescaler domain stays in reset until the oscillator starts.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rst_n | in | async | Reset, low active |
| ref_clk, pre_clk, pclk | in | | Clocks |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB request |
| prdata[31:0], pready, pslverr | out | pclk | APB response; pready is always high, pslverr flags an address that is not in the map |
| duty_hi | in | async | Duty detector decision |
| band[3:0], swallow[1:0], trim[3:0] | out | ref_clk | Band code, swallow count S = N - 16, duty trim |
| enable, preset, pfd_en, det_en, det_zero | out | ref_clk | Bias and oscillator on, vctrl held at vmid, PFD released, detector on, detector auto-zero |
| clk_en | out | async | Clock gate open |

## Start-up

You start the synthesizer by writing CTRL with enable set and the divide ratio in nsel. The sequence then runs by itself:

1. The bias and oscillator are enabled, and the logic waits 100 ns.
2. The band is searched with preset high, pfd_en low, the clock gate closed and S = 0, so pre_clk is the oscillator divided by 4. The search starts once preset has been high for `PRESET_CYCLES` in `sequencer.sv` (104 reference cycles, 416 ns), counted from the reset release or from the edge that raised preset. Each band bit is tried from the top. pre_clk edges are counted over the search window (64 reference cycles), and the bit is kept when the count is at most the target N × window / 4. Each trial's count is kept.
3. The search ends at the highest code k at or below the target. Code k + 1 was counted as the rejected trial at k's lowest zero bit, and the nearer of the two is chosen. When every trial is rejected, code 0 is counted before the choice between 0 and 1.
4. A last count at the chosen band verifies it. A count further from the target than the verify tolerance is an error (below range or above range by its sign), and the loop stays open.
5. Otherwise preset falls, pfd_en rises and S is set on the same reference edge, and the loop acquires.
6. Lock is declared after two windows of 32 reference cycles whose count is 128 ± 1.

A search counts the oscillator at vmid, so vctrl must first come back from wherever the last run left it. A stopped reference leaves it at ground, because fb_clk keeps running and the PFD holds DN, and a supply that has just come up leaves it there too. preset ties vctrl and the filter's zero node to vmid through the bias's 10 kOhm divider, and at slow vctrl comes within 1/1024 of the steepest band's vmid frequency 263 ns after preset rises, from the slower rail (model bench in `make fitted-params` at 32c0f02, transistors). `PRESET_CYCLES` is that time with half of it again as margin. A count taken earlier reads a slow oscillator, keeps trial bits that it should drop and ends one or two codes high, or in above_range.

After each band change the oscillator must settle before its edges are counted. The wait is set by `WINDOW_OPEN_CYCLES` in `band_search.sv` (5 reference cycles, 20 ns), counted from the band change at the oscillator to the first pre_clk edge that the window counts. The band's output register and the two-flop synchroniser of the count are part of it, so the search itself waits 8 cycles. The value comes from the band step bench: the time that the oscillator takes to come within 1/1024 of its final frequency after the largest band step, at every corner, with half of it again as margin. The worst is 11.9 ns, after the step from code 8 to 0 at fast (band step bench, transistors), so the window must open 17.8 ns after the change. Changing that one number is enough. A window on a band that did not change follows the previous one at once.

The window, the tolerance and the band and trim overrides are read when a search starts. A write during a search takes effect at the next one.

The duty trim starts when the band is verified and runs while the loop acquires. The detector is auto-zeroed first (det_en high, det_zero high for 80 reference cycles). Then one successive-approximation search sets the trim from the top bit, with a decision every 32 reference cycles, and keeps a trial bit while duty_hi is low. The detector's threshold sits half a trim step above 50 %, so the search ends on the code nearest 50 %. The clock gate opens once lock is declared and the trim is done.

With the typical models, lock is declared 2.10 to 2.26 µs after the reset release at N = 16 to 19, and the gate opens at 2.68 to 2.71 µs. The longest search, which counts code 0 and then ends on code 1, locks at 2.55 µs and opens the gate at 3.00 µs. That search misses the 3 µs lock time from `WINDOW_OPEN_CYCLES` = 24 on. These figures come from `python3 tb/run_logic.py` on 32c0f02 (model, typical typed-in parameters), and the model bench's start-ups at each corner are given in the datasheet.

## Lock detection

From lock on, a running sum of (count − 128) is kept over back-to-back windows of 32 reference cycles. Lock is lost when the sum reaches ±4, one slipped feedback cycle, or when one window is off by 3 or more. This catches a frequency error of 0.2 %, which 128 ± 1 alone would pass. Loss of lock closes the gate. With auto_relock set, preset rises and the search runs again after the preset wait; otherwise the sequencer holds with the loop closed and the gate shut until nsel changes, or enable is cleared and set again. Lock must be declared within 16 windows (2.05 µs) of the preset release, or the lock timeout error is raised and handled the same way.

## Stopped reference

The APB domain and the prescaler domain each watch the reference by a toggle handshake. The watch sends a toggle into the reference domain through two flops, the reference domain returns it through two more, and the reference counts as stopped when no reply arrives within 16 pclk cycles or 32 pre_clk cycles. A sampled heartbeat would alias against a pclk derived from the reference. The prescaler-domain watch covers a pclk that stops with the reference.

Either watch closes the clock gate at once and keeps it closed until its handshake is answered again. The first reply after a restart answers a toggle sent before the stop, so the watch waits for the reply to its next toggle. By then the reference domain has seen the stop and closed its own gate enable, unless the gate override holds it open, so the gate never opens for a moment on a clock that has not been searched again. With the override set, the gate opens again as soon as both watches have their reply. The APB watch also clears STATUS.locked and sets the error bit while the reference is stopped. When the reference runs again, the reference domain sees the prescaler watch's flag, raises the same error and treats the stop as a loss of lock, so the search runs again from the preset wait.

A search count whose window a stop reached is thrown away, and the same band is counted again. A window is marked when the prescaler watch's flag is set during it, or when one reference cycle brings more than 3 pre_clk edges beyond the cycle before it. At a steady frequency two cycles differ by 3 edges at most, because the true count takes two neighbouring values and each Gray sample is off by one at most. The second rule catches a stop shorter than the watch's timeout, which would otherwise add up to 32 edges to a count, once it adds 4 to 7 edges. A stop that adds fewer can still move a count by that much.

## Registers

Every register is 32 bits wide. Unused bits read as 0.

| Address | Register | Access | Reset |
|---|---|---|---|
| 0x00 | CTRL | read/write | 0x0000_8002 |
| 0x04 | STATUS | read | |
| 0x08 | ERROR | read, write 1 to clear | 0x0000_0000 |
| 0x0C | COUNT | read | 0x0000_0000 |
| 0x10 | SEARCH | read/write | 0x0000_1F40 |

CTRL

| Bits | Field | Reset | Function |
|---|---|---|---|
| 0 | enable | 0 | Runs the start-up; low turns the bias and oscillator off |
| 1 | auto_relock | 1 | Search again after a loss of lock, a lock timeout or a stopped reference |
| 3:2 | nsel | 0 | N = 16 + nsel; a new value closes the gate and searches again |
| 4 | band_override | 0 | Use band_value with no search and no verify, from the next search |
| 5 | trim_override | 0 | Use trim_value with no trim search, from the next search |
| 6 | gate_override | 0 | Open the clock gate whatever the lock and trim; a stopped reference closes it until both watches have their reply |
| 11:8 | band_value | 0 | Band code for band_override |
| 15:12 | trim_value | 8 | Trim code for trim_override |

Only a new nsel, or enable cleared and set again, starts a new search. The other fields are read when a search starts, so a write during a search takes effect at the next one, which a new N, enable, a relock or a stopped reference starts.

STATUS

| Bits | Field | Function |
|---|---|---|
| 0 | locked | Lock declared and held, and the reference running |
| 1 | search_done | Band verified, or overridden |
| 2 | trim_done | Trim finished, or overridden |
| 3 | clk_en | Enable at the clock gate's pin, after both watches and the override, two pclk cycles late |
| 6:4 | state | 0 off, 1 start, 2 search, 3 acquire, 4 locked, 5 hold, 6 fail |
| 11:8 | band | Band code in use |
| 15:12 | trim | Trim code in use |

ERROR

| Bits | Field | Function |
|---|---|---|
| 0 | below_range | The verify count fell short of the target by more than the tolerance |
| 1 | above_range | The verify count exceeded the target by more than the tolerance |
| 2 | lock_timeout | No lock within 16 windows of the preset release |
| 3 | lost_lock | Lock was lost |
| 4 | trim_range | The trim ended on code 0 with duty_hi high at its check, or on code 15, where the duty may lie up to one trim step below 50 % |
| 5 | no_oscillation | A search window counted no pre_clk edge |
| 6 | reference_stopped | A watch found the reference stopped |
| 10:8 | first_error | Read-only: bit number + 1 of the first error since the register was last all clear, 0 for none |

Each of bits 0 to 6 is sticky until a 1 is written to it. first_error keeps its code while any bit stays set.

COUNT

| Bits | Field | Function |
|---|---|---|
| 11:0 | count | pre_clk edges in the last search or lock window |

SEARCH

| Bits | Field | Reset | Function |
|---|---|---|---|
| 7:0 | window | 64 | Reference cycles of a search count, read when a search starts; values below 8 act as 8 |
| 15:8 | tolerance | 31 | Verify tolerance in 1/1024 of the target (31 is 3.0 %), read when a search starts |

Set the tolerance to half the largest band step plus two counts. The default suits bands 4 % apart.

## Special cases

A trim that ends on code 0 is checked with one more decision at code 0, which has not been tried. If duty_hi is still high there, trim_range is raised. At code 15 the detector's one threshold, half a step above 50 %, cannot tell a duty within half a step below 50 % from one further below, so a trim that ends on code 15 always raises trim_range. There it means that the duty may lie up to one trim step below 50 %. In both cases the gate still opens once lock is declared.

A search that ends in an error leaves the sequencer in the fail state with preset high and pfd_en low until nsel changes, or enable is cleared and set again. A search window with no pre_clk edge raises no_oscillation and does the same.

## Clock-domain crossings

| Instance | From, to | Scheme | Reason |
|---|---|---|---|
| ref_reset, pre_reset, pclk_reset | rst_n, each domain | Asserted at once, released by two flops | Each domain leaves reset on its own clock |
| count_to_ref | pre_clk, ref_clk | Gray code, two flops a bit | One bit moves per pre_clk edge, so a sample is off by one count at most |
| pre_reply_sync, pclk_reply_sync | watch, ref_clk | Two flops on a toggle, returned as the reply | Handshake of the reference watch |
| reply_to_watch (in each watch) | ref_clk, watch | Two flops on a toggle | Reply seen by the watch |
| pre_stopped_to_ref, duty_to_ref | pre_clk or analog, ref_clk | Two flops on a level | Single levels |
| settings_to_ref | pclk, ref_clk | Request and acknowledge handshake, 32 bits | The fields of CTRL and SEARCH must arrive together |
| status_to_pclk | ref_clk, pclk | The same, 26 bits | STATUS and COUNT fields arrive together |
| clk_en_to_pclk | all three, pclk | Two flops on a level | STATUS.clk_en reads the enable at the gate's pin |
| errors_to_pclk | ref_clk, pclk | One toggle an error, two flops each | The error events are independent |

clk_en is the AND of flops in all three domains, so it can change at any time. The clock gate synchronises it with two flops on the oscillator clock, and clk_en_to_pclk does the same for STATUS.

The layout flow must bound the skew between the 12 Gray bits of count_to_ref to under one pre_clk period (0.5 ns), and the delay from each bundle's held register to its destination register to one destination period. The first flop of every two-flop synchroniser has no timing relation to its source.
