# Logic and preset: the search counted while vctrl still climbed from a rail

With auto_relock set, a stopped reference in lock ended in the fail state at slow and fast. The logic bench ran the shipped RTL with the block models fitted at each corner by the model bench, N = 18, and stopped the reference for 0.3 or 2 µs 300 ns after lock. At slow and fast, with either stop, ERROR held above_range and reference_stopped and the sequencer stayed in the fail state with the clock gate closed. At typical the loop locked again, but on band 9 where band 8 is nearest (logic bench at 019eccc, with the model bench's fits from its run at 01cfec7, model fitted to the schematic).

## Cause

While the reference is stopped, fb_clk keeps running, so the PFD holds DN and the pump takes vctrl to ground. When the reference returned, the sequencer went back to the search and raised preset on the same edge, and the first trial counted at once. preset brought vctrl back only through the vmid divider's two 150 kOhm halves and through Rzero into the 5.48 pF capacitor. The model bench fitted that path at 84.3, 92.4 and 72.3 kOhm into C1 + C2 at typical, slow and fast, and on transistors vctrl came within 1.45 mV of vmid, 1/1024 of the steepest band's frequency, only 2.64, 3.27 and 1.94 µs after preset rose (bias and filter with the pump off and 126 fF for the varactors, vctrl from ground, model bench at 01cfec7). The trials counted a slow oscillator and kept bits that they should have dropped, and the verify count, taken once vctrl had risen further, lay outside the tolerance. A supply that has just come up leaves vctrl at ground in the same way.

The logic bench had not seen it, because its filter model set vctrl to vmid at the instant preset rose.

## Fix

- The vmid divider is 10 kOhm a half (35 µA at typical), and a second 8-fin transmission gate ties the filter's zero node to vmid while preset is high, so C1 no longer charges through Rzero. The preset path is now 6.1, 7.4 and 4.9 kOhm, and vctrl comes within 1/1024 of the steepest band's vmid frequency 191, 263 and 133 ns after preset rises, from the slower rail (model bench on a copy of 32c0f02, transistors).
- The sequencer starts a search only once preset has been high for `PRESET_CYCLES` = 104 reference cycles (416 ns), counted from the reset release or from the edge that raised preset. That is the slow figure with half of it again. The row preset_margin holds the wait over the climb at each corner.
- The filter model relaxes the capacitors' charge to vmid through the fitted preset path. The logic bench fails any search window that opens with the counted band more than 1/1024 off its vmid frequency (window_vctrl), and runs two start-ups with the filter at ground and the two stopped-reference cases with the models fitted at each corner. The model bench's start-ups begin with the filter at ground.

The wait adds about 0.3 µs to every search. With the typical models, lock from reset moves from 1.95 to 1.99 µs to 2.10 to 2.26 µs at N = 16 to 19, and the longest search, which ends on code 1, from 2.15 to 2.55 µs (logic bench on 32c0f02).
